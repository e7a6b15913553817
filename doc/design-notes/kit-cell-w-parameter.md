# Kit inverters rejected by the BSIM-CMG device: `unknown parameter (w)`

**What failed.** The first bridge deck, with INVx1/INVx2_ASAP7_75t_SL taken from
`$PDK_ROOT/asap7/netlist/asap7sc7p5t_28_SL.sp` and their `M` devices renamed to `N` (ngspice runs
OSDI devices under that letter), stopped before the transient:
`n.xck1.nm0 ... nmos_slvt l=2e-08 w=8.1e-08 nfin=3 -- unknown parameter (w)`.

**Cause.** The kit's cell netlists carry `W=` on every transistor; the OSDI BSIM-CMG model sizes a
FinFET by `nfin` and has no `W` instance parameter.

**Fix.** Drop `W=` while renaming `M` to `N`; `nfin` and `L` stay, and so do the cells' parasitic
subcircuits (PM_...). The bridge decks take their inverters from `benches/kit.py:cells_text()`, which
does this. Checked by the 14 ns ngspice case in `tests/unit/test_cosim.py` and the 100 ns run in
a scratch folder, not kept (tt), both with the cells from `cells_text()`. Including the whole 145k-line
SL netlist instead costs about 0.5 s of parsing a run (three runs of a one-resistor `.op` deck:
0.51-0.54 s against 0.00 s without it), and its `M` devices would still need the same renaming.
