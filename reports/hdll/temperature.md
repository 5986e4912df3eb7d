# Temperature study

Run: `utdrip temperature -j 2, 2026-12-21 13:30 UTC`

Every figure above 125 C is a model extrapolation, because the models are used there past the highest temperature they are trusted at.

Each process is swept at its own supply from 175 C down to -40 C in 5 C steps, in one ngspice session per cell. The states of a combinational cell are swept with `dc temp 175 -40 -5` from the plain operating point at 175 C. The states of a latch are swept with `dc Vhold 1 0 -0.0625 temp 175 -40 -5`, so at every step the storage nodes and Q are held at the named level through 1000 ohm and released in 16 steps, starting from the previous step's solution. Every step is checked as an observation of the states stage is and booked as the states are. A sweep whose log block reports any convergence message is split in halves that are run again, down to single steps, so no step is taken from a block with a message. A step still rejected then is measured again alone from the settle starts of the states stage (the free nodes that hold no stored level started low, then high, while the stored levels are held, and released), and the first start that converges and keeps every level stands. A step rejected from both is named and never interpolated over. Nothing of this study is written to Liberty.

This run took the study sample alone. CI runs the studies on the sample of utdrip-hdll.toml (3 of 9 cells): inputiso1p_1, isobufsrc_4, isobufsrc_1. `make all` runs them on every cell. A corner is compared with the sweeps of the cells of the libraries characterised there.

| process | model file | VDD (V) | gmin (S) | reltol | vntol (V) | abstol (A) |
| --- | --- | ---: | ---: | ---: | ---: | ---: |
| tt 1.80 V | tt_025C_1v80.spice | 1.8 | 1e-18 | 0.0001 | 1e-06 | 1e-19 |
| ss 1.44 V | ss_n40C_1v44.spice | 1.44 | 1e-18 | 0.0001 | 1e-06 | 1e-19 |
| ff 1.95 V | ff_100C_1v95.spice | 1.95 | 1e-18 | 0.0001 | 1e-06 | 1e-19 |

Every session runs one ngspice thread with itl1 = 500 and itl2 = 500, or itl2 = 10000 in a cell with a stored level. The 34 sessions of 9 cell sweeps took 27.0 s wall.

## Activation energy and the 150 C ratio

The energy comes from a least-squares line of ln P against 1/T over the accepted steps from -40 to 125 C, and is given only where that line reaches R² ≥ 0.99. The ratio is the 150 C figure over the extrapolation to 150 C of a line fitted from 100 to 125 C alone.

### tt 1.80 V

| cell | state | Ea (eV) | R² -40 to 125 C | P at 150 C (W) | ratio to the extrapolation | analyses |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| inputiso1p_1 | A=0 SLEEP=0 | no single energy | 0.7327 | 3.415e-10 | 1.174 | 1 |
| inputiso1p_1 | A=0 SLEEP=1 | no single energy | 0.9582 | 3.793e-10 | 1.193 | 1 |
| inputiso1p_1 | A=1 SLEEP=0 | no single energy | 0.6518 | 3.356e-10 | 1.265 | 1 |
| inputiso1p_1 | A=1 SLEEP=1 | no single energy | 0.6514 | 3.288e-10 | 1.272 | 7 |
| isobufsrc_4 | A=0 SLEEP=0 | no single energy | 0.6733 | 4.731e-10 | 1.200 | 1 |
| isobufsrc_4 | A=0 SLEEP=1 | no single energy | 0.6720 | 4.255e-10 | 1.227 | 1 |
| isobufsrc_4 | A=1 SLEEP=0 | no single energy | 0.9057 | 1.407e-09 | 1.112 | 1 |
| isobufsrc_4 | A=1 SLEEP=1 | no single energy | 0.6512 | 8.327e-10 | 1.045 | 1 |
| isobufsrc_1 | A=0 SLEEP=0 | no single energy | 0.6801 | 2.863e-10 | 1.165 | 1 |
| isobufsrc_1 | A=0 SLEEP=1 | no single energy | 0.6777 | 2.676e-10 | 1.181 | 1 |
| isobufsrc_1 | A=1 SLEEP=0 | no single energy | 0.7146 | 4.1e-10 | 1.179 | 1 |
| isobufsrc_1 | A=1 SLEEP=1 | no single energy | 0.4737 | 3.135e-10 | 1.276 | 1 |

### ss 1.44 V

| cell | state | Ea (eV) | R² -40 to 125 C | P at 150 C (W) | ratio to the extrapolation | analyses |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| inputiso1p_1 | A=0 SLEEP=0 | no single energy | 0.7681 | 1.743e-10 | 1.026 | 1 |
| inputiso1p_1 | A=0 SLEEP=1 | no single energy | 0.9892 | 2.271e-10 | 1.131 | 1 |
| inputiso1p_1 | A=1 SLEEP=0 | no single energy | 0.7419 | 1.878e-10 | 1.155 | 1 |
| inputiso1p_1 | A=1 SLEEP=1 | no single energy | 0.7418 | 1.877e-10 | 1.155 | 1 |
| isobufsrc_4 | A=0 SLEEP=0 | no single energy | 0.8261 | 2.171e-10 | 1.126 | 1 |
| isobufsrc_4 | A=0 SLEEP=1 | no single energy | 0.8258 | 2.134e-10 | 1.129 | 1 |
| isobufsrc_4 | A=1 SLEEP=0 | no single energy | 0.9699 | 6.037e-10 | 1.156 | 1 |
| isobufsrc_4 | A=1 SLEEP=1 | no single energy | 0.8064 | 5.567e-10 | 1.016 | 1 |
| isobufsrc_1 | A=0 SLEEP=0 | no single energy | 0.7617 | 1.672e-10 | 1.022 | 1 |
| isobufsrc_1 | A=0 SLEEP=1 | no single energy | 0.7597 | 1.653e-10 | 1.021 | 6 |
| isobufsrc_1 | A=1 SLEEP=0 | no single energy | 0.7956 | 1.852e-10 | 1.177 | 1 |
| isobufsrc_1 | A=1 SLEEP=1 | no single energy | 0.6159 | 2.11e-10 | 1.038 | 1 |

### ff 1.95 V

| cell | state | Ea (eV) | R² -40 to 125 C | P at 150 C (W) | ratio to the extrapolation | analyses |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| inputiso1p_1 | A=0 SLEEP=0 | no single energy | 0.8168 | 1.126e-09 | 1.116 | 1 |
| inputiso1p_1 | A=0 SLEEP=1 | no single energy | 0.9677 | 9.419e-10 | 1.138 | 1 |
| inputiso1p_1 | A=1 SLEEP=0 | no single energy | 0.7445 | 9.251e-10 | 1.156 | 1 |
| inputiso1p_1 | A=1 SLEEP=1 | no single energy | 0.7471 | 7.833e-10 | 1.169 | 1 |
| isobufsrc_4 | A=0 SLEEP=0 | no single energy | 0.7003 | 1.504e-09 | 1.185 | 1 |
| isobufsrc_4 | A=0 SLEEP=1 | no single energy | 0.7056 | 1.067e-09 | 1.227 | 6 |
| isobufsrc_4 | A=1 SLEEP=0 | no single energy | 0.9296 | 4.493e-09 | 1.052 | 1 |
| isobufsrc_4 | A=1 SLEEP=1 | no single energy | 0.6432 | 1.612e-09 | 1.073 | 1 |
| isobufsrc_1 | A=0 SLEEP=0 | no single energy | 0.7643 | 7.684e-10 | 1.162 | 1 |
| isobufsrc_1 | A=0 SLEEP=1 | no single energy | 0.7672 | 6.382e-10 | 1.173 | 6 |
| isobufsrc_1 | A=1 SLEEP=0 | no single energy | 0.7999 | 1.357e-09 | 1.091 | 1 |
| isobufsrc_1 | A=1 SLEEP=1 | no single energy | 0.5259 | 6.881e-10 | 1.212 | 1 |

## Rejected steps

- none

## Steps measured again from a settle start

- tt 1.80 V, inputiso1p_1 A=1 SLEEP=1, -20 C: settle_high, 3.242e-12 W
- ss 1.44 V, isobufsrc_1 A=0 SLEEP=1, -35 C: settle_high, 1.016e-14 W
- ff 1.95 V, isobufsrc_4 A=0 SLEEP=1, -40 C: settle_high, 1.219e-11 W
- ff 1.95 V, isobufsrc_1 A=0 SLEEP=1, -40 C: settle_high, 3.049e-12 W

## Halved sweeps

- tt 1.80 V, inputiso1p_1 A=1 SLEEP=1, 175 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, inputiso1p_1 A=1 SLEEP=1, 65 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, inputiso1p_1 A=1 SLEEP=1, 10 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, inputiso1p_1 A=1 SLEEP=1, -20 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, inputiso1p_1 A=1 SLEEP=1, -20 to -30 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- tt 1.80 V, inputiso1p_1 A=1 SLEEP=1, -20 to -25 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- ss 1.44 V, isobufsrc_1 A=0 SLEEP=1, 175 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- ss 1.44 V, isobufsrc_1 A=0 SLEEP=1, 65 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- ss 1.44 V, isobufsrc_1 A=0 SLEEP=1, 10 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- ss 1.44 V, isobufsrc_1 A=0 SLEEP=1, -20 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- ss 1.44 V, isobufsrc_1 A=0 SLEEP=1, -35 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- ff 1.95 V, isobufsrc_4 A=0 SLEEP=1, 175 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- ff 1.95 V, isobufsrc_4 A=0 SLEEP=1, 65 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- ff 1.95 V, isobufsrc_4 A=0 SLEEP=1, 10 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- ff 1.95 V, isobufsrc_4 A=0 SLEEP=1, -20 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- ff 1.95 V, isobufsrc_4 A=0 SLEEP=1, -35 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- ff 1.95 V, isobufsrc_1 A=0 SLEEP=1, 175 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- ff 1.95 V, isobufsrc_1 A=0 SLEEP=1, 65 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- ff 1.95 V, isobufsrc_1 A=0 SLEEP=1, 10 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- ff 1.95 V, isobufsrc_1 A=0 SLEEP=1, -20 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more
- ff 1.95 V, isobufsrc_1 A=0 SLEEP=1, -35 to -40 C: Warning: Dynamic gmin stepping failed; Warning: True gmin stepping failed and 3 more

## Leakage that falls as temperature rises

A state is listed where its figure drops by more than 1% between neighbouring accepted steps. Neighbouring drops are joined into one span.

- none

## Agreement with the states stage

At every configured corner of a swept process and supply whose temperature is a sweep step, the sweep's figure must lie within max(5%, 0.01 fW) of the states stage's.

| corner | states | worst difference | verdict |
| --- | ---: | --- | --- |
| tt_025C_1v80 | 12 | inputiso1p_1 A=0 SLEEP=1 +0.00027%, 5.4e-05 of the bound | agrees |
| ss_n40C_1v44 | 12 | isobufsrc_4 A=1 SLEEP=1 +0.033%, 0.0065 of the bound | agrees |
| ff_100C_1v95 | 12 | isobufsrc_1 A=1 SLEEP=1 -4.1e-05%, 8.2e-06 of the bound | agrees |

### tt_025C_1v80

| cell | state | states stage (W) | sweep (W) | difference (%) | bound (W) | verdict |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| inputiso1p_1 | A=0 SLEEP=0 | 7.042e-13 | 7.042e-13 | +6.9e-09 | 3.521e-14 | agrees |
| inputiso1p_1 | A=0 SLEEP=1 | 2.972e-13 | 2.972e-13 | +0.00027 | 1.486e-14 | agrees |
| inputiso1p_1 | A=1 SLEEP=0 | 3.445e-12 | 3.445e-12 | -3.7e-09 | 1.723e-13 | agrees |
| inputiso1p_1 | A=1 SLEEP=1 | 3.445e-12 | 3.445e-12 | +1.2e-06 | 1.722e-13 | agrees |
| isobufsrc_4 | A=0 SLEEP=0 | 2.579e-12 | 2.579e-12 | -1e-08 | 1.29e-13 | agrees |
| isobufsrc_4 | A=0 SLEEP=1 | 2.576e-12 | 2.576e-12 | -1.2e-06 | 1.288e-13 | agrees |
| isobufsrc_4 | A=1 SLEEP=0 | 2.229e-12 | 2.229e-12 | +2.2e-08 | 1.114e-13 | agrees |
| isobufsrc_4 | A=1 SLEEP=1 | 6.96e-13 | 6.96e-13 | +5.9e-05 | 3.48e-14 | agrees |
| isobufsrc_1 | A=0 SLEEP=0 | 6.498e-13 | 6.498e-13 | +7.5e-09 | 3.249e-14 | agrees |
| isobufsrc_1 | A=0 SLEEP=1 | 6.488e-13 | 6.488e-13 | +1.5e-06 | 3.244e-14 | agrees |
| isobufsrc_1 | A=1 SLEEP=0 | 3.649e-12 | 3.649e-12 | +2.2e-09 | 1.824e-13 | agrees |
| isobufsrc_1 | A=1 SLEEP=1 | 3.266e-12 | 3.266e-12 | -0.00024 | 1.633e-13 | agrees |

### ss_n40C_1v44

| cell | state | states stage (W) | sweep (W) | difference (%) | bound (W) | verdict |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| inputiso1p_1 | A=0 SLEEP=0 | 1.016e-14 | 1.016e-14 | -2.8e-08 | 5.081e-16 | agrees |
| inputiso1p_1 | A=0 SLEEP=1 | 2.109e-16 | 2.109e-16 | +0.004 | 1.054e-17 | agrees |
| inputiso1p_1 | A=1 SLEEP=0 | 1.555e-13 | 1.555e-13 | +2e-08 | 7.773e-15 | agrees |
| inputiso1p_1 | A=1 SLEEP=1 | 1.555e-13 | 1.555e-13 | +1.1e-06 | 7.773e-15 | agrees |
| isobufsrc_4 | A=0 SLEEP=0 | 4.07e-14 | 4.07e-14 | -1.1e-08 | 2.035e-15 | agrees |
| isobufsrc_4 | A=0 SLEEP=1 | 4.07e-14 | 4.07e-14 | -4.8e-09 | 2.035e-15 | agrees |
| isobufsrc_4 | A=1 SLEEP=0 | 1.068e-14 | 1.068e-14 | +3.2e-08 | 5.341e-16 | agrees |
| isobufsrc_4 | A=1 SLEEP=1 | 1.026e-14 | 1.027e-14 | +0.033 | 5.132e-16 | agrees |
| isobufsrc_1 | A=0 SLEEP=0 | 1.016e-14 | 1.016e-14 | -3.2e-08 | 5.08e-16 | agrees |
| isobufsrc_1 | A=0 SLEEP=1 | 1.016e-14 | 1.016e-14 | -2.7e-05 | 5.08e-16 | agrees |
| isobufsrc_1 | A=1 SLEEP=0 | 1.555e-13 | 1.555e-13 | +2.7e-08 | 7.776e-15 | agrees |
| isobufsrc_1 | A=1 SLEEP=1 | 1.554e-13 | 1.554e-13 | -0.00058 | 7.771e-15 | agrees |

### ff_100C_1v95

| cell | state | states stage (W) | sweep (W) | difference (%) | bound (W) | verdict |
| --- | --- | ---: | ---: | ---: | ---: | --- |
| inputiso1p_1 | A=0 SLEEP=0 | 1.171e-10 | 1.171e-10 | -1.2e-08 | 5.854e-12 | agrees |
| inputiso1p_1 | A=0 SLEEP=1 | 9.336e-11 | 9.336e-11 | -3.4e-06 | 4.668e-12 | agrees |
| inputiso1p_1 | A=1 SLEEP=0 | 1.008e-10 | 1.008e-10 | +3.5e-08 | 5.041e-12 | agrees |
| inputiso1p_1 | A=1 SLEEP=1 | 9.215e-11 | 9.215e-11 | +6.3e-07 | 4.608e-12 | agrees |
| isobufsrc_4 | A=0 SLEEP=0 | 1.274e-10 | 1.274e-10 | -2.5e-09 | 6.371e-12 | agrees |
| isobufsrc_4 | A=0 SLEEP=1 | 1.054e-10 | 1.054e-10 | -1e-05 | 5.269e-12 | agrees |
| isobufsrc_4 | A=1 SLEEP=0 | 6.25e-10 | 6.25e-10 | +4.3e-09 | 3.125e-11 | agrees |
| isobufsrc_4 | A=1 SLEEP=1 | 5.973e-11 | 5.973e-11 | -9.6e-07 | 2.986e-12 | agrees |
| isobufsrc_1 | A=0 SLEEP=0 | 6.696e-11 | 6.696e-11 | +4.9e-09 | 3.348e-12 | agrees |
| isobufsrc_1 | A=0 SLEEP=1 | 6.083e-11 | 6.083e-11 | +7.6e-09 | 3.041e-12 | agrees |
| isobufsrc_1 | A=1 SLEEP=0 | 1.748e-10 | 1.748e-10 | +2.1e-08 | 8.74e-12 | agrees |
| isobufsrc_1 | A=1 SLEEP=1 | 3.471e-11 | 3.471e-11 | -4.1e-05 | 1.735e-12 | agrees |

## Kit tables at 100 C

The kit's own 100 C table of each process is graded against the sweep's 100 C step with the wafer-map digit of the comparator, so each process has one shipped point beside the extrapolation. This grading releases nothing.

| process | kit corner | graded states | median abs error (%) |
| --- | --- | ---: | ---: |
| ff 1.95 V | ff_100C_1v95 | 12 | 95.7 |

Not in the study sample, so not swept and not graded here: inputiso0n_1, inputiso0p_1, inputiso1n_1, isobufsrc_16, isobufsrc_2, isobufsrc_8.

The kit ships no 100 C table of tt 1.80 V, ss 1.44 V.

### ff_100C_1v95

| cell | state | sweep (W) | shipped (W) | error (%) | digit |
| --- | --- | ---: | ---: | ---: | ---: |
| inputiso1p_1 | A=0 SLEEP=0 | 1.171e-10 | 4.436e-09 | -97.4 | 1 |
| inputiso1p_1 | A=0 SLEEP=1 | 9.336e-11 | 1.748e-09 | -94.7 | 1 |
| inputiso1p_1 | A=1 SLEEP=0 | 1.008e-10 | 2.171e-09 | -95.4 | 1 |
| inputiso1p_1 | A=1 SLEEP=1 | 9.215e-11 | 1.286e-09 | -92.8 | 1 |
| isobufsrc_4 | A=0 SLEEP=0 | 1.274e-10 | 4.214e-09 | -97.0 | 1 |
| isobufsrc_4 | A=0 SLEEP=1 | 1.054e-10 | 1.457e-09 | -92.8 | 1 |
| isobufsrc_4 | A=1 SLEEP=0 | 6.25e-10 | 1.609e-08 | -96.1 | 1 |
| isobufsrc_4 | A=1 SLEEP=1 | 5.973e-11 | 6.862e-09 | -99.1 | 1 |
| isobufsrc_1 | A=0 SLEEP=0 | 6.696e-11 | 3.084e-09 | -97.8 | 1 |
| isobufsrc_1 | A=0 SLEEP=1 | 6.083e-11 | 1.316e-09 | -95.4 | 1 |
| isobufsrc_1 | A=1 SLEEP=0 | 1.748e-10 | 3.439e-09 | -94.9 | 1 |
| isobufsrc_1 | A=1 SLEEP=1 | 3.471e-11 | 2.621e-09 | -98.7 | 1 |
