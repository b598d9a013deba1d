# CI time: the stiff surge at the slow corner

## Symptom
The clean-clone run of `.ci/run` at f547606 (run C) took 2037 s on 8 cores, over the 30 minutes
that CI aims at, where the run at 234eae0 took 496 s. signoff's spec check of railclamp.toml took
1816 s of it. From the run folders' times, the surge_stiff bench at slow_1p08V_m40C ran for
1523 s alone, against 358 s at the typical corner and 621 s at the fast corner. The surge
bench on the 10 Ohm supply took 382, 432 and 895 s.

A single run of the bench at slow_1p08V_m40C through `signoff sim`, with nothing else of the
project running, took 1773 s.

## Cause
The deck that signoff wrote for that run was run again in plain ngspice with `rusage all` added
after the figures. The table below gives its statistics.

| quantity                  | value     |
|---------------------------|-----------|
| time points, accepted     | 17,020    |
| time points, rejected     | 1         |
| Newton iterations         | 35,386    |
| circuit equations         | 2,735     |
| non-zeros before fill-in  | 19,869    |
| fill-in                   | 115,316   |
| total analysis time       | 1,729 s   |
| LU factorization time     | 1,558 s   |
| device load time          | 76 s      |

The step count is set by the `.tran` line, because its print step of 0.1 ns is also ngspice's
largest step when no maximum is given (1.7 us in 0.1 ns steps). It is the same at every corner,
so the slow corner differs in the cost of one iteration, 90% of which is the LU factorization.

Runs of 5 ns of the same deck, which factor the same matrix as the full run, split the cost.
Sparse 1.3, ngspice's default solver, chooses its pivot order once, from the values of the first
matrix, and keeps it while the pivots stay large enough. The table below gives the fill-in and
the factorization time per iteration of the transient.

| deck, corner                    | solver     | fill-in  | factorization per iteration |
|---------------------------------|------------|----------|-----------------------------|
| surge_stiff, slow_1p08V_m40C    | Sparse 1.3 | 115,316  | 42 ms                       |
| surge_stiff, typ_1p20V_27C      | Sparse 1.3 | 45,690   | 9.3 ms                      |
| surge, slow_1p08V_m40C          | Sparse 1.3 | 45,955   | 8.8 ms                      |
| surge_stiff, slow_1p08V_m40C    | KLU        | 9,596    | 0.2 ms                      |
| surge_stiff, typ_1p20V_27C      | KLU        | 9,596    | 0.3 ms                      |

At the slow corner the stiff surge's operating point meets a singular matrix and is reached by
dynamic gmin stepping, and the pivot order chosen on that matrix carries 2.5 times the fill-in
of the other runs. The surge bench at the same corner fails its operating point and reorders on
the transient fallback's matrix, so it factors as at the typical corner and took only 13% longer
there. The stiff supply enters only through the operating point on whose matrix the order was
chosen. How Sparse came to that order was not traced further.

The same 0.1 ns step cap and the cost of Sparse's factorization made every long transient of
the spec check slow at every corner, not only this one.

## Fix
The long benches name `klu` in their `.options` line: pulse, surge, surge_stiff, slowedge,
rfpulse, rfpulse_powered, leakage and tester, and through the pulse deck the unit_share bench.
KLU orders the matrix from its structure alone, so its fill-in is the same at every corner. The
time step, the tolerances and the settling times are unchanged. The leakage bench at
fast_1p32V_125C had the same fault as the stiff surge (87,789 fill-ins, 111 s of its 122 s in
factorization), and takes 1 s with KLU.

With KLU the stiff surge at slow_1p08V_m40C takes 35 s through `signoff sim` (17,020 accepted
time points and 35,385 iterations, as before). Its figures are compared below with the run of
the committed deck at 053a7b7, both on the extracted blocks and both from `signoff sim`.

| figure                | Sparse 1.3    | KLU           | difference          |
|-----------------------|---------------|---------------|---------------------|
| rail_peak_v           | 3.269586 V    | 3.269586 V    | none                |
| idd_after_na          | 0.2011281 nA  | 0.2008377 nA  | -0.29 pA (-0.14%)   |
| idd_start_na          | 0.0005755 nA  | 0.0006141 nA  | +0.04 fA            |
| start_shift_na        | 0.0001599 nA  | 0.0002711 nA  | +0.11 fA            |

The currents at the start lie under ngspice's abstol of 1 pA, and idd_after_na moves by less
than a third of it. The pulse voltages, the RF pad figures and the tester's figures agree to the
printed six or seven digits at every corner that was run both ways (the README, Section 6).

The leakage at the typical corner moves by up to 0.24%, because the operating point of a
nanoampere macro is met only within Newton's tolerances, and where it lands depends on the
order of the matrix. To measure that noise, the 16 mismatch samples of leak_typ_mismatch were
run three times: as committed (Sparse 1.3), with KLU, and with Sparse on the same deck with
the line of xdut moved to the top, which changes only the node order. The table below gives the
differences from the committed run.

| run                              | range of 16 samples    | difference per sample         |
|----------------------------------|------------------------|-------------------------------|
| Sparse 1.3, as committed         | 1.26612 to 1.46804 nA  |                               |
| Sparse 1.3, xdut moved to the top | 1.26562 to 1.46760 nA  | -3.48 to +3.34 pA, -0.24% to +0.24% |
| KLU                              | 1.26749 to 1.46573 nA  | -2.74 to +3.19 pA, -0.19% to +0.24% |

KLU therefore moves the leakage no more than a reordering of the same deck does. The leakage
bench holds its readings as settled within 1%.

At slow_1p08V_m40C the leakage bench finds no operating point with either solver (transient
operating point failed with timestep too small), as recorded for the corner crossings in the
pending list. No row reads the leakage at that corner.
