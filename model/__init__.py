"""JEWIL behavioural models. jw_loop: the closed loop per reference cycle (phase map, tuning line,
bang-bang sampler and a bit-exact twin of rtl/jw_track.sv inside benches/tb/jw_loop_top.sv)."""
