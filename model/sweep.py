"""The lock grid and settling table for choosing the gears: python3 -m model.sweep"""

import sys

import numpy as np

from benches import measure

from .common import LOCK_CYCLES
from .window import lock, run, settle_vote

PHASE_TOL_UI = 0.02                      # 5 ps at 4 GHz


def sweep(out=sys.stdout):
    """The figures for choosing A, T and shift_trk; printed as plain text."""
    betas, lsbs = (0.3, 0.5, 0.7, 1.0), (0.0003, 0.0006)
    accs, trks, shifts, offs, phis = (8, 12, 16), (4, 8, 16), (2, 3, 4), (-0.01, 0.0, 0.01), \
        (0.25, -0.25)
    null = 1024
    p = lambda *a: print(*a, file=out)  # noqa: E731
    p("# settling, shift_acq 0, tracking tail 400 votes, offset 0; votes from the first vote")
    p("# beta  lsb     phi0   A  shift_trk  phi_settle(5ps)  fine_settle(+-2)  phi_final_ui")
    for beta in betas:
        for lsb in lsbs:
            for phi0 in phis:
                for a in accs:
                    for sh in shifts:
                        r = run(null + 8, null, phi0, a, 400, shift_trk=sh, beta=beta, lsb=lsb)
                        fin = float(np.mean(r.phi[-LOCK_CYCLES:]))
                        try:
                            ps = settle_vote(r.phi, fin, PHASE_TOL_UI)
                        except measure.NotSettled:
                            ps = "never"
                        try:
                            fs = settle_vote(r.fine, null, 2.5)
                        except measure.NotSettled:
                            fs = "never"
                        p(f"{beta:4.1f} {lsb:.4f} {phi0:+.2f} {a:3d} {sh:4d} {ps!s:>12} "
                          f"{fs!s:>12} {fin:+.4f}")
    p("")
    p("# lock rule over votes [A+T, A+T+16): cases locked of 6 (phi0 +-0.25 x offset -0.01,0,+0.01)")
    p("# beta  lsb     A  T  shift_trk  locked/6  first reason")
    for beta in betas:
        for lsb in lsbs:
            for a in accs:
                for t in trks:
                    for sh in shifts:
                        ok, why = 0, ""
                        for phi0 in phis:
                            for off in offs:
                                r = run(null + 8, null, phi0, a, t, shift_trk=sh, beta=beta,
                                        lsb=lsb, offset=off)
                                good, reasons = lock(r, a + t)
                                ok += good
                                if reasons and not why:
                                    why = f"phi0 {phi0:+.2f} off {off:+.2f}: {reasons[0]}"
                        p(f"{beta:4.1f} {lsb:.4f} {a:3d} {t:3d} {sh:3d}   {ok}/6  {why}")


if __name__ == "__main__":
    if sys.argv[1:]:
        sys.exit("usage: python3 -m model.sweep   (the lock grid and settling table)")
    sweep()
