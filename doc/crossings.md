# Corner crossings

The sign-off corners pair the slow process with slow passives, low supply and 100 C, and the fast
process with fast passives, high supply and 0 C. The crossings below take each of those apart. They
run outside CI, with `signoff sim signoff/jewil.toml tuning --corner C --at NAME=VALUE`, because the
tuning bench is the shortest bench of the core (about 4 CPU minutes a point).

Runs of the tuning bench on commit 7d01fa6 (schematic), JEWIL_CORES=2:

| Crossing | Point | fmin (<= 3.0 GHz) | fmax (>= 4.0 GHz) | Worst band overlap (>= 5 %) | CPU min |
|---|---|---|---|---|---|
| slow and cold | ss, 0.665 V, 0 C | 1.071 | 4.739 | 25.2 | 3.5 |
| fast and hot at low supply | ff, 0.665 V, 100 C | 2.226 | 7.569 | 11.1 | 4.8 |
| slow transistors, fast passives | ss, rscale = cscale = 0.8, 0 and 100 C | 1.556 | 5.267 | 16.9 | 7.6 |
| fast transistors, slow passives | ff, rscale = cscale = 1.2, 0 and 100 C | 1.919 | 6.786 | 13.7 | 8.8 |

Every row holds at every crossing. The tight end of the range stays the sign-off corner itself
(fmax 4.216 GHz at ss, 100 C in the sign-off run of commit 09bf9ed). The slow-and-cold point is one
the tuning bench runs at every sign-off as well, since its rows span 0 and 100 C.

Not run yet: the crossings of the blocks and loop benches (the detector, the pulse path, the
sampler, the divider, the taps and standby), which take 50 to 120 CPU minutes a point.
