# Three-stage paths at tt

Each chain of `[[path]]` in `config/library.toml` is timed by OpenSTA on the merged library and by one ngspice run of the same three cells, for a rising and a falling input. OpenSTA's path delay must lie within 10 % of ngspice's for every chain and edge. The figures come from `python -m osocvgen.qa.paths --corner tt` on commit 7951bcf (clean tree), and this report was written by `python -m osocvgen.qa.paths_report --corner tt` on the same checkout.

The list covers every cell of the merged library as a middle stage, every side state that a written `when` allows, and the first, a middle and the last interval of the first stage's slew index and of the last stage's load index, and the check fails when it stops doing so. o311ai_4 is left out of the library and stands in `signoff/pending`, so no chain names it. The enable and disable arcs of ebufn_2 are no stage. A disabled output cannot drive the next stage, and the enable arc was not tried as one, because it needs its output started at the other rail.

14 chains give 28 chain edges. Every chain edge lies within the bound. The largest error is +5.58 % (path06, fall input).

## Chains

| chain | input slew ps | load fF | stage 1 | stage 2 | stage 3 |
|---|---|---|---|---|---|
| path01 | 15.2 | 5.51 | mux2i_2 A0->Y (A1&!S) | clkinv_8 A->Y (always) | a2bb2o_1 A1_N->X (!A2_N&!B1&B2) |
| path02 | 80.7 | 97 | nand2_1 B->Y (A) | mux2i_2 A0->Y (!A1&!S) | fa_1 A->COUT (B&!CIN) |
| path03 | 1270 | 0.808 | mux2i_2 A1->Y (!A0&S) | a2bb2o_1 A1_N->X (!A2_N&!B1&!B2) | a2bb2o_1 A1_N->X (!A2_N&B1&!B2) |
| path04 | 15.2 | 4.7 | fa_1 B->COUT (!A&CIN) | nand2_1 A->Y (B) | mux2i_2 A1->Y (A0&S) |
| path05 | 80.7 | 97 | a2bb2o_1 A2_N->X (!A1_N&!B1&!B2) | buf_1 A->X (always) | fa_1 B->COUT (A&!CIN) |
| path06 | 1270 | 0.808 | mux2i_2 S->Y (!A0&A1) | ebufn_2 A->Z (!TE_B) | a2bb2o_1 A2_N->X (!A1_N&!B1&B2) |
| path07 | 15.2 | 4.7 | fa_1 CIN->COUT (!A&B) | fa_1 A->COUT (!B&CIN) | mux2i_2 S->Y (A0&!A1) |
| path08 | 80.7 | 98 | a2bb2o_1 A2_N->X (!A1_N&B1&!B2) | fa_1 CIN->COUT (A&!B) | a2bb2o_1 B1->X (!A1_N&A2_N&B2) |
| path09 | 988 | 0.807 | fa_1 A->SUM (!B&!CIN) | a2bb2o_1 B1->X (A1_N&!A2_N&B2) | fa_1 A->SUM (!B&CIN) |
| path10 | 15.2 | 5.51 | a2bb2o_1 B1->X (A1_N&A2_N&B2) | fa_1 A->SUM (B&!CIN) | a2bb2o_1 B2->X (!A1_N&A2_N&B1) |
| path11 | 80.7 | 96.5 | fa_1 A->SUM (B&CIN) | a2bb2o_1 B2->X (A1_N&!A2_N&B1) | fa_1 B->SUM (!A&!CIN) |
| path12 | 988 | 0.807 | a2bb2o_1 B2->X (A1_N&A2_N&B1) | fa_1 B->SUM (!A&CIN) | fa_1 B->SUM (A&!CIN) |
| path13 | 15.2 | 5.47 | fa_1 B->SUM (A&CIN) | fa_1 CIN->SUM (!A&!B) | fa_1 CIN->SUM (!A&B) |
| path14 | 80.7 | 714 | fa_1 CIN->SUM (A&!B) | fa_1 CIN->SUM (A&B) | clkinv_8 A->Y (always) |

## Path delays

The own lookup is the path delay from each stage's own timing group alone, its transition table giving the next stage's input slew (see OpenSTA's slew merge below).

| chain | input | OpenSTA ps | ngspice ps | error % | verdict | own lookup error % |
|---|---|---|---|---|---|---|
| path01 | rise | 424.69 | 439.67 | -3.41 | pass | -3.41 |
| path01 | fall | 597.18 | 612.67 | -2.53 | pass | -2.61 |
| path02 | rise | 1092.54 | 1118.18 | -2.29 | pass | -2.29 |
| path02 | fall | 1020.04 | 1034.77 | -1.42 | pass | -1.58 |
| path03 | rise | 678.51 | 654.70 | +3.64 | pass | +1.28 |
| path03 | fall | 881.55 | 885.33 | -0.43 | pass | -0.91 |
| path04 | rise | 325.27 | 336.11 | -3.22 | pass | -3.22 |
| path04 | fall | 530.88 | 538.74 | -1.46 | pass | -1.46 |
| path05 | rise | 1125.04 | 1135.24 | -0.90 | pass | -1.33 |
| path05 | fall | 1274.04 | 1293.97 | -1.54 | pass | -1.59 |
| path06 | rise | 582.45 | 556.12 | +4.73 | pass | +4.73 |
| path06 | fall | 938.67 | 889.06 | +5.58 | pass | +5.58 |
| path07 | rise | 582.76 | 603.07 | -3.37 | pass | -3.38 |
| path07 | fall | 1050.54 | 1060.39 | -0.93 | pass | -1.03 |
| path08 | rise | 1293.09 | 1295.96 | -0.22 | pass | -0.33 |
| path08 | fall | 1278.29 | 1290.02 | -0.91 | pass | -1.00 |
| path09 | rise | 827.79 | 848.26 | -2.41 | pass | -2.52 |
| path09 | fall | 1674.56 | 1682.14 | -0.45 | pass | -0.45 |
| path10 | rise | 812.05 | 816.05 | -0.49 | pass | -1.55 |
| path10 | fall | 1045.98 | 1051.53 | -0.53 | pass | -0.67 |
| path11 | rise | 1167.37 | 1178.71 | -0.96 | pass | -1.04 |
| path11 | fall | 1546.65 | 1544.41 | +0.15 | pass | -0.36 |
| path12 | rise | 1281.23 | 1287.81 | -0.51 | pass | -1.19 |
| path12 | fall | 1554.38 | 1574.70 | -1.29 | pass | -1.29 |
| path13 | rise | 784.89 | 798.21 | -1.67 | pass | -1.84 |
| path13 | fall | 1383.92 | 1377.88 | +0.44 | pass | -0.00 |
| path14 | rise | 1308.35 | 1314.14 | -0.44 | pass | -1.94 |
| path14 | fall | 1433.41 | 1457.01 | -1.62 | pass | -1.66 |

## Causes

A second ngspice run of each chain and edge replaces the load of stages 1 and 2 (the next stage's pin) by an ideal capacitor of that pin's written capacitance for the edge, and drives the next stage from a copy of that node. Each stage's OpenSTA less ngspice delay then splits into three terms. The slew term is OpenSTA's delay less the stage's own table at the input slew of the ideal-capacitor run. The table term is that lookup less the stage's delay into the ideal capacitor, so it also holds the difference between the real input waveform and the ramp that the table was characterised with. The capacitance term is the delay into the ideal capacitor less the delay into the real pin. The terms below are summed over the three stages, in percent of ngspice's path delay, with the largest single stage term.

| chain | input | error % | slew % | table % | capacitance % | largest stage term |
|---|---|---|---|---|---|---|
| path01 | rise | -3.41 | -0.22 | -1.18 | -2.00 | capacitance, stage 2, -6.81 ps |
| path01 | fall | -2.53 | +0.18 | +0.17 | -2.88 | capacitance, stage 1, -8.59 ps |
| path02 | rise | -2.29 | +0.02 | -1.49 | -0.82 | table, stage 3, -10.51 ps |
| path02 | fall | -1.42 | +0.10 | -1.21 | -0.32 | table, stage 3, -7.66 ps |
| path03 | rise | +3.64 | +2.34 | +1.68 | -0.38 | table, stage 2, +14.96 ps |
| path03 | fall | -0.43 | +0.47 | -0.36 | -0.54 | slew, stage 3, +4.32 ps |
| path04 | rise | -3.22 | -0.36 | -2.51 | -0.36 | table, stage 3, -5.35 ps |
| path04 | fall | -1.46 | -0.03 | -0.60 | -0.83 | table, stage 3, -4.25 ps |
| path05 | rise | -0.90 | +0.43 | -0.99 | -0.34 | table, stage 3, -9.30 ps |
| path05 | fall | -1.54 | +0.07 | -1.11 | -0.49 | table, stage 3, -11.58 ps |
| path06 | rise | +4.73 | +0.85 | +4.39 | -0.51 | table, stage 2, +28.66 ps |
| path06 | fall | +5.58 | +1.50 | +4.71 | -0.63 | table, stage 2, +51.18 ps |
| path07 | rise | -3.37 | +0.03 | -1.42 | -1.99 | capacitance, stage 2, -6.96 ps |
| path07 | fall | -0.93 | +0.05 | +0.06 | -1.03 | capacitance, stage 3, -6.08 ps |
| path08 | rise | -0.22 | +0.11 | -0.20 | -0.12 | table, stage 1, -2.06 ps |
| path08 | fall | -0.91 | +0.11 | -0.72 | -0.30 | table, stage 2, -8.06 ps |
| path09 | rise | -2.41 | +0.13 | -1.61 | -0.94 | table, stage 1, -8.98 ps |
| path09 | fall | -0.45 | -0.00 | -0.22 | -0.23 | table, stage 1, -6.45 ps |
| path10 | rise | -0.49 | +1.08 | -0.66 | -0.90 | slew, stage 3, +8.70 ps |
| path10 | fall | -0.53 | +0.14 | -0.30 | -0.37 | table, stage 3, -3.83 ps |
| path11 | rise | -0.96 | +0.09 | -0.72 | -0.34 | table, stage 3, -4.21 ps |
| path11 | fall | +0.15 | +0.50 | -0.29 | -0.07 | slew, stage 2, +7.83 ps |
| path12 | rise | -0.51 | +0.70 | -0.76 | -0.45 | table, stage 1, -9.08 ps |
| path12 | fall | -1.29 | +0.01 | -1.08 | -0.22 | table, stage 1, -10.76 ps |
| path13 | rise | -1.67 | +0.18 | -1.31 | -0.54 | table, stage 3, -7.00 ps |
| path13 | fall | +0.44 | +0.42 | +0.07 | -0.05 | slew, stage 2, +5.91 ps |
| path14 | rise | -0.44 | +1.45 | -0.52 | -1.37 | capacitance, stage 3, -16.33 ps |
| path14 | fall | -1.62 | +0.07 | -2.75 | +1.06 | table, stage 3, -33.59 ps |

Over the 28 chain edges the mean error is -0.66 %, of which the slew term is +0.37 %, the table term -0.39 % and the capacitance term -0.64 %. The own lookup's errors lie between -3.41 % and +5.58 %. OpenSTA lies above ngspice on 5 chain edges and below it on 23, so it is neither consistently pessimistic nor optimistic.

## OpenSTA's slew merge

OpenSTA 3.1.0 gives an output pin the largest slew over every timing arc into it. That includes the arcs from side inputs that case analysis holds constant, taken at those inputs' zero slew, and the other timing groups of the same pin pair. Where a held side input's arc is slower, as on o311ai_4 where the A inputs switch through the PMOS stack, the next stage sees a slower input than the cell gives. In the chain list made before o311ai_4 was left out of the library, path10 ran from o311ai_4 B1 into fa_1's CIN. With a falling input this put 132.6 ps from the A1 arc on CIN where ngspice gave 30.6 ps, and the path came out 10.05 % above ngspice. Later OpenSTA versions leave held arcs out of the slew (The-OpenROAD-Project/OpenSTA pull request 401, "dcalc: no slew merge for constant disabled arcs"). `tcl/paths.tcl` therefore disables the side inputs' arcs of every stage with `set_disable_timing` beside the case analysis. The merge over the timing groups of the active pin pair remains, and it is the slew term above. Each stage delay is still the lookup of the stage's own timing group at OpenSTA's printed slew and load, which the check proves. The own lookup column gives the path delay with each stage's own transition table instead.

## Cost

The check's 28 decks took 160 CPU-s in ngspice and the 28 decks of this report 160 CPU-s, as each was simulated.
