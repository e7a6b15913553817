# JEWIL analog blocks

One leaf block a file, `analog/NAME.sp`, hand-written SPICE for ngspice on the ASAP7 predictive FinFET
models (BSIM-CMG through OSDI). Parents that only place leaves are in `analog/top/` and are included by
the benches' decks; only the leaves are listed as cells in `signoff/jewil.toml`.

## How a leaf is written

```
* jw_tap: buffer on every ring node, so that each node sees one equal load.
*.pininfo VDD:B VSS:B IN:I OUT:O
.subckt jw_tap VDD VSS IN OUT
Np1 OUT IN VDD VDD pmos_slvt l=20n nfin=2 delvtrand=0   $ 2 fins: drives the sampler's input pair in < 6 ps
Nn1 OUT IN VSS VSS nmos_slvt l=20n nfin=2 delvtrand=0   $ matched to Np1
Cw_out OUT VSS {0.15f*wire*cscale}                      $ wire load
.ends jw_tap
```

- The `*.pininfo` line gives every port's direction: `I` input, `O` output, `B` supply or bias.
- Transistors are the kit's `nmos_*` / `pmos_*` (slvt, lvt, rvt) with `l=` and `nfin=`; the
  instance name starts with `N` (ngspice runs OSDI devices under that letter). Every transistor has
  `delvtrand=` (0 in the nominal netlists; the mismatch bench gives each its own offset). A device is
  one instance: never split into parallel instances.
- The reason for each size stands in a short comment beside the device (`$ ...`).
- Every net that a block owns (its internal nets and its outputs) carries
  `C... NET VSS {0.15f*wire*cscale}`, the estimated wire load.
- Resistors and capacitors are ideal (the kit has none): every R is `{VALUE*rscale}`, every C
  `{VALUE*cscale}`, so that the corners' spread of +-20 % reaches them.
- Nothing ideal stands in or between the blocks: no voltage or current source, no B, E, F, G or H
  element, no switch, no transmission line and no XSPICE (A) element. Benches drive the blocks through
  kit inverters with real edges.
- Parameters that a leaf may read: `vdd`, `wire`, `cscale`, `rscale` (given by signoff's header or,
  for a hand-run deck, by `.param` lines).

## Running a leaf by hand

A deck run outside signoff needs the kit's models and the OSDI device, and one thread:

```
.spiceinit:   set num_threads=1
              set ng_nomodcheck
              osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
deck:         .include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm   (or _SS, _FF)
              .param vdd=0.7 wire=1 cscale=1 rscale=1
```

The corners are those of the specification: tt 0.70 V 25 C (cscale = rscale = 1); ss 0.665 V 100 C
(1.2, 1.2); ff 0.735 V 0 C (0.8, 0.8). Use trap integration and a maximum step of 1 ps at 4 GHz.
