# Three-stage paths at tt

Each chain of `[[path]]` in `config/library.toml` is timed by OpenSTA on the merged library and by one ngspice run of the same three cells, for a rising and a falling input. OpenSTA's path delay must lie within 10 % of ngspice's for every chain and edge. The figures come from `python -m osocvgen.qa.paths --corner tt` on commit d12b6cb (clean tree), and this report was written by `python -m osocvgen.qa.paths_report --corner tt` on the same checkout.

The list covers every cell of the merged library as a middle stage, every side state that a written `when` allows, and the first, a middle and the last interval of the first stage's slew index and of the last stage's load index, and the check fails when it stops doing so. o311ai_4 is left out of the library and stands in `signoff/pending`, so no chain names it. ebufn_2 is left out of the library and stands in `signoff/pending`, so no chain names it. The enable and disable arcs of ebufn_2 are no stage. A disabled output cannot drive the next stage, and the enable arc was not tried as one, because it needs its output started at the other rail.

14 chains give 28 chain edges. Every chain edge lies within the bound. The largest error is +4.12 % (path03, rise input).

## Chains

| chain | input slew ps | load fF | stage 1 | stage 2 | stage 3 |
|---|---|---|---|---|---|
| path01 | 15.2 | 5.51 | mux2i_2 A0->Y (A1&!S) | clkinv_8 A->Y (always) | a2bb2o_1 A1_N->X (!A2_N&!B1&B2) |
| path02 | 80.7 | 97 | nand2_1 B->Y (A) | mux2i_2 A0->Y (!A1&!S) | fa_1 A->COUT (B&!CIN) |
| path03 | 1270 | 0.808 | mux2i_2 A1->Y (!A0&S) | a2bb2o_1 A1_N->X (!A2_N&!B1&!B2) | a2bb2o_1 A1_N->X (!A2_N&B1&!B2) |
| path04 | 15.2 | 4.7 | fa_1 B->COUT (!A&CIN) | nand2_1 A->Y (B) | mux2i_2 A1->Y (A0&S) |
| path05 | 80.7 | 97 | a2bb2o_1 A2_N->X (!A1_N&!B1&!B2) | buf_1 A->X (always) | fa_1 B->COUT (A&!CIN) |
| path06 | 1270 | 0.808 | mux2i_2 S->Y (!A0&A1) | fa_1 A->COUT (!B&CIN) | a2bb2o_1 A2_N->X (!A1_N&!B1&B2) |
| path07 | 15.2 | 5.51 | fa_1 CIN->COUT (!A&B) | mux2i_2 S->Y (A0&!A1) | a2bb2o_1 A2_N->X (!A1_N&B1&!B2) |
| path08 | 80.7 | 96.5 | fa_1 CIN->COUT (A&!B) | a2bb2o_1 B1->X (!A1_N&A2_N&B2) | fa_1 A->SUM (!B&!CIN) |
| path09 | 988 | 0.808 | a2bb2o_1 B1->X (A1_N&!A2_N&B2) | fa_1 A->SUM (!B&CIN) | a2bb2o_1 B1->X (A1_N&A2_N&B2) |
| path10 | 15.2 | 5.47 | fa_1 A->SUM (B&!CIN) | a2bb2o_1 B2->X (!A1_N&A2_N&B1) | fa_1 A->SUM (B&CIN) |
| path11 | 80.7 | 98 | a2bb2o_1 B2->X (A1_N&!A2_N&B1) | fa_1 B->SUM (!A&!CIN) | a2bb2o_1 B2->X (A1_N&A2_N&B1) |
| path12 | 988 | 0.807 | fa_1 B->SUM (!A&CIN) | fa_1 B->SUM (A&!CIN) | fa_1 B->SUM (A&CIN) |
| path13 | 15.2 | 5.47 | fa_1 CIN->SUM (!A&!B) | fa_1 CIN->SUM (!A&B) | fa_1 CIN->SUM (A&!B) |
| path14 | 80.7 | 69 | fa_1 CIN->SUM (A&B) | clkinv_8 A->Y (always) | mux2i_2 A0->Y (!A1&!S) |

## Path delays

The own lookup is the path delay from each stage's own timing group alone, its transition table giving the next stage's input slew (see OpenSTA's slew merge below).

| chain | input | OpenSTA ps | ngspice ps | error % | verdict | own lookup error % |
|---|---|---|---|---|---|---|
| path01 | rise | 448.50 | 439.67 | +2.01 | pass | +2.01 |
| path01 | fall | 602.96 | 612.67 | -1.59 | pass | -1.67 |
| path02 | rise | 1112.67 | 1118.18 | -0.49 | pass | -0.49 |
| path02 | fall | 1032.01 | 1034.77 | -0.27 | pass | -0.44 |
| path03 | rise | 681.67 | 654.70 | +4.12 | pass | +1.79 |
| path03 | fall | 885.37 | 885.33 | +0.00 | pass | -0.48 |
| path04 | rise | 337.64 | 336.11 | +0.45 | pass | +0.45 |
| path04 | fall | 546.67 | 538.74 | +1.47 | pass | +1.47 |
| path05 | rise | 1133.73 | 1135.24 | -0.13 | pass | -0.58 |
| path05 | fall | 1285.43 | 1293.97 | -0.66 | pass | -0.71 |
| path06 | rise | 921.74 | 899.92 | +2.42 | pass | +2.42 |
| path06 | fall | 1039.94 | 1028.58 | +1.10 | pass | +1.10 |
| path07 | rise | 646.79 | 644.78 | +0.31 | pass | +0.28 |
| path07 | fall | 847.58 | 839.05 | +1.02 | pass | +0.73 |
| path08 | rise | 1179.65 | 1177.96 | +0.14 | pass | +0.08 |
| path08 | fall | 1595.66 | 1589.42 | +0.39 | pass | +0.36 |
| path09 | rise | 997.62 | 990.64 | +0.71 | pass | -0.24 |
| path09 | fall | 1362.93 | 1364.50 | -0.12 | pass | -0.12 |
| path10 | rise | 1041.75 | 1027.35 | +1.40 | pass | +0.56 |
| path10 | fall | 950.20 | 946.48 | +0.39 | pass | +0.24 |
| path11 | rise | 1143.46 | 1144.31 | -0.07 | pass | -0.34 |
| path11 | fall | 1419.78 | 1412.29 | +0.53 | pass | +0.53 |
| path12 | rise | 1337.70 | 1332.92 | +0.36 | pass | -0.55 |
| path12 | fall | 1703.17 | 1706.18 | -0.18 | pass | -0.85 |
| path13 | rise | 1143.34 | 1134.95 | +0.74 | pass | -0.07 |
| path13 | fall | 1468.05 | 1466.37 | +0.11 | pass | +0.05 |
| path14 | rise | 981.69 | 990.51 | -0.89 | pass | -0.89 |
| path14 | fall | 702.90 | 678.28 | +3.63 | pass | +2.85 |

## Causes

A second ngspice run of each chain and edge replaces the load of stages 1 and 2 (the next stage's pin) by an ideal capacitor of that pin's written capacitance for the edge, and drives the next stage from a copy of that node. Each stage's OpenSTA less ngspice delay then splits into three terms. The slew term is OpenSTA's delay less the stage's own table at the input slew of the ideal-capacitor run. The table term is that lookup less the stage's delay into the ideal capacitor, so it also holds the difference between the real input waveform and the ramp that the table was characterised with. The capacitance term is the delay into the ideal capacitor less the delay into the real pin. The terms below are summed over the three stages, in percent of ngspice's path delay, with the largest single stage term.

| chain | input | error % | slew % | table % | capacitance % | largest stage term |
|---|---|---|---|---|---|---|
| path01 | rise | +2.01 | -0.19 | -1.02 | +3.22 | capacitance, stage 1, +17.02 ps |
| path01 | fall | -1.59 | +0.18 | +0.16 | -1.93 | capacitance, stage 3, -5.26 ps |
| path02 | rise | -0.49 | +0.01 | -1.60 | +1.10 | table, stage 3, -10.47 ps |
| path02 | fall | -0.27 | +0.09 | -1.23 | +0.87 | table, stage 3, -7.46 ps |
| path03 | rise | +4.12 | +2.32 | +1.65 | +0.15 | table, stage 2, +14.92 ps |
| path03 | fall | +0.00 | +0.47 | -0.38 | -0.08 | slew, stage 3, +4.33 ps |
| path04 | rise | +0.45 | -0.34 | -3.06 | +3.85 | capacitance, stage 2, +8.08 ps |
| path04 | fall | +1.47 | -0.03 | -0.62 | +2.12 | capacitance, stage 1, +6.37 ps |
| path05 | rise | -0.13 | +0.44 | -1.03 | +0.46 | table, stage 3, -9.48 ps |
| path05 | fall | -0.66 | +0.06 | -1.14 | +0.42 | table, stage 3, -11.89 ps |
| path06 | rise | +2.42 | -0.05 | +1.00 | +1.48 | table, stage 2, +9.57 ps |
| path06 | fall | +1.10 | -0.00 | +0.17 | +0.93 | table, stage 2, +9.97 ps |
| path07 | rise | +0.31 | +0.05 | -0.88 | +1.14 | capacitance, stage 1, +5.65 ps |
| path07 | fall | +1.02 | +0.25 | -0.50 | +1.26 | capacitance, stage 1, +11.29 ps |
| path08 | rise | +0.14 | +0.08 | -0.61 | +0.68 | capacitance, stage 2, +6.30 ps |
| path08 | fall | +0.39 | +0.03 | -0.16 | +0.53 | capacitance, stage 2, +5.57 ps |
| path09 | rise | +0.71 | +0.98 | -1.03 | +0.75 | slew, stage 3, +9.41 ps |
| path09 | fall | -0.12 | +0.01 | -0.63 | +0.50 | table, stage 1, -10.47 ps |
| path10 | rise | +1.40 | +0.82 | -0.30 | +0.88 | slew, stage 2, +8.52 ps |
| path10 | fall | +0.39 | +0.16 | -0.80 | +1.03 | capacitance, stage 2, +6.64 ps |
| path11 | rise | -0.07 | +0.27 | -0.79 | +0.45 | table, stage 3, -4.46 ps |
| path11 | fall | +0.53 | -0.01 | +0.03 | +0.51 | capacitance, stage 1, +4.17 ps |
| path12 | rise | +0.36 | +0.92 | -0.94 | +0.37 | slew, stage 2, +11.39 ps |
| path12 | fall | -0.18 | +0.67 | -1.13 | +0.28 | table, stage 1, -10.41 ps |
| path13 | rise | +0.74 | +0.81 | -0.66 | +0.59 | slew, stage 3, +7.73 ps |
| path13 | fall | +0.11 | +0.06 | -0.47 | +0.52 | table, stage 3, -6.74 ps |
| path14 | rise | -0.89 | +0.02 | -0.08 | -0.82 | capacitance, stage 3, -4.64 ps |
| path14 | fall | +3.63 | +0.84 | -0.32 | +3.12 | capacitance, stage 1, +28.71 ps |

Over the 28 chain edges the mean error is +0.60 %, of which the slew term is +0.32 %, the table term -0.58 % and the capacitance term +0.87 %. The own lookup's errors lie between -1.67 % and +2.85 %. OpenSTA lies above ngspice on 19 chain edges and below it on 9, so it is neither consistently pessimistic nor optimistic.

## OpenSTA's slew merge

OpenSTA 3.1.0 gives an output pin the largest slew over every timing arc into it. That includes the arcs from side inputs that case analysis holds constant, taken at those inputs' zero slew, and the other timing groups of the same pin pair. Where a held side input's arc is slower, as on o311ai_4 where the A inputs switch through the PMOS stack, the next stage sees a slower input than the cell gives. In the chain list made before o311ai_4 was left out of the library, path10 ran from o311ai_4 B1 into fa_1's CIN. With a falling input this put 132.6 ps from the A1 arc on CIN where ngspice gave 30.6 ps, and the path came out 10.05 % above ngspice. Later OpenSTA versions leave held arcs out of the slew (The-OpenROAD-Project/OpenSTA pull request 401, "dcalc: no slew merge for constant disabled arcs"). `tcl/paths.tcl` therefore disables the side inputs' arcs of every stage with `set_disable_timing` beside the case analysis. The merge over the timing groups of the active pin pair remains, and it is the slew term above. Each stage delay is still the lookup of the stage's own timing group at OpenSTA's printed slew and load, which the check proves. The own lookup column gives the path delay with each stage's own transition table instead.

## Cost

The check's 28 decks took 60 CPU-s in ngspice and the 28 decks of this report 65 CPU-s, as each was simulated.
