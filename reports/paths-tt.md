# Three-stage paths at tt

Each chain of `[[path]]` in `config/library.toml` is timed by OpenSTA on the merged library and by one ngspice run of the same three cells, for a rising and a falling input. OpenSTA's path delay must lie within 10 % of ngspice's for every chain and edge. The figures come from `python -m osocvgen.qa.paths --corner tt` on commit 30e6fa0 (clean tree), and this report was written by `python -m osocvgen.qa.paths_report --corner tt` on the same checkout.

The list covers every configured cell as a middle stage, every side state that a written `when` allows, and the first, a middle and the last interval of the first stage's slew index and of the last stage's load index, and the check fails when it stops doing so. The enable and disable arcs of ebufn_2 are no stage. A disabled output cannot drive the next stage, and the enable arc was not tried as one, because it needs its output started at the other rail.

20 chains give 40 chain edges. Every chain edge lies within the bound. The largest error is +7.09 % (path07, rise input).

## Chains

| chain | input slew ps | load fF | stage 1 | stage 2 | stage 3 |
|---|---|---|---|---|---|
| path01 | 15.2 | 5.51 | mux2i_2 A0->Y (A1&!S) | clkinv_8 A->Y (always) | a2bb2o_1 A1_N->X (!A2_N&!B1&B2) |
| path02 | 80.7 | 103 | o311ai_4 A2->Y (!A1&!A3&B1&C1) | mux2i_2 A0->Y (!A1&!S) | nand2_1 B->Y (A) |
| path03 | 988 | 0.783 | fa_1 A->COUT (B&!CIN) | a2bb2o_1 A1_N->X (!A2_N&!B1&!B2) | mux2i_2 A1->Y (!A0&S) |
| path04 | 15.2 | 5.28 | a2bb2o_1 A1_N->X (!A2_N&B1&!B2) | o311ai_4 A1->Y (!A2&!A3&B1&C1) | o311ai_4 A3->Y (!A1&!A2&B1&C1) |
| path05 | 80.7 | 90.7 | fa_1 B->COUT (!A&CIN) | nand2_1 A->Y (B) | mux2i_2 A1->Y (A0&S) |
| path06 | 988 | 0.801 | a2bb2o_1 A2_N->X (!A1_N&!B1&!B2) | buf_1 A->X (always) | o311ai_4 B1->Y (!A1&!A2&A3&C1) |
| path07 | 15.2 | 4.7 | fa_1 B->COUT (A&!CIN) | ebufn_2 A->Z (!TE_B) | mux2i_2 S->Y (!A0&A1) |
| path08 | 80.7 | 89.2 | a2bb2o_1 A2_N->X (!A1_N&!B1&B2) | fa_1 A->COUT (!B&CIN) | o311ai_4 B1->Y (!A1&A2&!A3&C1) |
| path09 | 988 | 0.808 | fa_1 CIN->COUT (!A&B) | mux2i_2 S->Y (A0&!A1) | a2bb2o_1 A2_N->X (!A1_N&B1&!B2) |
| path10 | 15.2 | 5.51 | o311ai_4 B1->Y (!A1&A2&A3&C1) | fa_1 CIN->COUT (A&!B) | a2bb2o_1 B1->X (!A1_N&A2_N&B2) |
| path11 | 80.7 | 98 | o311ai_4 B1->Y (A1&!A2&A3&C1) | fa_1 A->SUM (!B&!CIN) | a2bb2o_1 B1->X (A1_N&!A2_N&B2) |
| path12 | 1270 | 0.808 | o311ai_4 B1->Y (A1&!A2&!A3&C1) | fa_1 A->SUM (!B&CIN) | a2bb2o_1 B1->X (A1_N&A2_N&B2) |
| path13 | 15.2 | 5.51 | o311ai_4 B1->Y (A1&A2&!A3&C1) | fa_1 A->SUM (B&!CIN) | a2bb2o_1 B2->X (!A1_N&A2_N&B1) |
| path14 | 80.7 | 98 | o311ai_4 B1->Y (A1&A2&A3&C1) | fa_1 A->SUM (B&CIN) | a2bb2o_1 B2->X (A1_N&!A2_N&B1) |
| path15 | 1270 | 0.808 | o311ai_4 C1->Y (!A1&!A2&A3&B1) | fa_1 B->SUM (!A&!CIN) | a2bb2o_1 B2->X (A1_N&A2_N&B1) |
| path16 | 15.2 | 13.5 | o311ai_4 C1->Y (!A1&A2&!A3&B1) | fa_1 B->SUM (!A&CIN) | o311ai_4 C1->Y (!A1&A2&A3&B1) |
| path17 | 80.7 | 96.5 | fa_1 B->SUM (A&!CIN) | o311ai_4 C1->Y (A1&!A2&A3&B1) | fa_1 B->SUM (A&CIN) |
| path18 | 1270 | 0.801 | o311ai_4 C1->Y (A1&!A2&!A3&B1) | fa_1 CIN->SUM (!A&!B) | o311ai_4 C1->Y (A1&A2&!A3&B1) |
| path19 | 15.2 | 5.47 | fa_1 CIN->SUM (!A&B) | o311ai_4 C1->Y (A1&A2&A3&B1) | fa_1 CIN->SUM (A&!B) |
| path20 | 80.7 | 69 | fa_1 CIN->SUM (A&B) | clkinv_8 A->Y (always) | mux2i_2 A0->Y (!A1&!S) |

## Path delays

The own lookup is the path delay from each stage's own timing group alone, its transition table giving the next stage's input slew (see OpenSTA's slew merge below).

| chain | input | OpenSTA ps | ngspice ps | error % | verdict | own lookup error % |
|---|---|---|---|---|---|---|
| path01 | rise | 303.50 | 313.76 | -3.27 | pass | -3.27 |
| path01 | fall | 428.74 | 439.26 | -2.40 | pass | -2.48 |
| path02 | rise | 708.16 | 725.55 | -2.40 | pass | -2.40 |
| path02 | fall | 1031.37 | 1028.77 | +0.25 | pass | -0.12 |
| path03 | rise | 515.17 | 523.59 | -1.61 | pass | -2.26 |
| path03 | fall | 959.91 | 971.28 | -1.17 | pass | -1.26 |
| path04 | rise | 465.13 | 474.71 | -2.02 | pass | -2.15 |
| path04 | fall | 423.39 | 441.50 | -4.10 | pass | -4.13 |
| path05 | rise | 959.21 | 967.27 | -0.83 | pass | -0.83 |
| path05 | fall | 750.62 | 758.55 | -1.05 | pass | -1.05 |
| path06 | rise | 285.02 | 295.13 | -3.43 | pass | -4.60 |
| path06 | fall | 586.57 | 602.40 | -2.63 | pass | -2.73 |
| path07 | rise | 341.99 | 319.36 | +7.09 | pass | +6.90 |
| path07 | fall | 578.97 | 569.87 | +1.60 | pass | +1.29 |
| path08 | rise | 954.52 | 966.95 | -1.29 | pass | -1.29 |
| path08 | fall | 673.07 | 692.28 | -2.78 | pass | -2.79 |
| path09 | rise | 643.37 | 660.29 | -2.56 | pass | -2.64 |
| path09 | fall | 1043.91 | 1063.05 | -1.80 | pass | -2.07 |
| path10 | rise | 588.30 | 591.67 | -0.57 | pass | -1.57 |
| path10 | fall | 290.41 | 293.45 | -1.03 | pass | -2.49 |
| path11 | rise | 1084.99 | 1085.69 | -0.06 | pass | -0.50 |
| path11 | fall | 991.76 | 991.05 | +0.07 | pass | -0.60 |
| path12 | rise | 864.19 | 860.22 | +0.46 | pass | +0.46 |
| path12 | fall | 975.93 | 977.88 | -0.20 | pass | -1.04 |
| path13 | rise | 729.46 | 733.96 | -0.61 | pass | -1.36 |
| path13 | fall | 600.29 | 599.90 | +0.06 | pass | -1.27 |
| path14 | rise | 912.45 | 904.03 | +0.93 | pass | -0.74 |
| path14 | fall | 1024.31 | 1025.24 | -0.09 | pass | -0.48 |
| path15 | rise | 734.66 | 726.67 | +1.10 | pass | +0.53 |
| path15 | fall | 532.04 | 519.18 | +2.48 | pass | -1.84 |
| path16 | rise | 714.09 | 721.57 | -1.04 | pass | -1.34 |
| path16 | fall | 561.70 | 562.76 | -0.19 | pass | -2.03 |
| path17 | rise | 1339.62 | 1338.14 | +0.11 | pass | -0.84 |
| path17 | fall | 1315.57 | 1317.42 | -0.14 | pass | -0.62 |
| path18 | rise | 728.17 | 720.07 | +1.12 | pass | +1.12 |
| path18 | fall | 549.47 | 560.62 | -1.99 | pass | -2.10 |
| path19 | rise | 898.43 | 896.79 | +0.18 | pass | -1.37 |
| path19 | fall | 1147.57 | 1149.93 | -0.21 | pass | -0.60 |
| path20 | rise | 908.73 | 920.75 | -1.31 | pass | -1.31 |
| path20 | fall | 623.31 | 635.56 | -1.93 | pass | -2.72 |

## Causes

A second ngspice run of each chain and edge replaces the load of stages 1 and 2 (the next stage's pin) by an ideal capacitor of that pin's written capacitance for the edge, and drives the next stage from a copy of that node. Each stage's OpenSTA less ngspice delay then splits into three terms. The slew term is OpenSTA's delay less the stage's own table at the input slew of the ideal-capacitor run. The table term is that lookup less the stage's delay into the ideal capacitor, so it also holds the difference between the real input waveform and the ramp that the table was characterised with. The capacitance term is the delay into the ideal capacitor less the delay into the real pin. The terms below are summed over the three stages, in percent of ngspice's path delay, with the largest single stage term.

| chain | input | error % | slew % | table % | capacitance % | largest stage term |
|---|---|---|---|---|---|---|
| path01 | rise | -3.27 | -0.15 | -1.19 | -1.93 | capacitance, stage 2, -4.73 ps |
| path01 | fall | -2.40 | +0.17 | +0.00 | -2.57 | capacitance, stage 1, -7.58 ps |
| path02 | rise | -2.40 | -0.07 | -2.10 | -0.23 | table, stage 3, -10.74 ps |
| path02 | fall | +0.25 | +0.43 | +0.17 | -0.34 | slew, stage 3, +4.37 ps |
| path03 | rise | -1.61 | +0.69 | -1.77 | -0.53 | table, stage 1, -9.09 ps |
| path03 | fall | -1.17 | +0.07 | -0.99 | -0.25 | table, stage 1, -9.01 ps |
| path04 | rise | -2.02 | +0.10 | +0.21 | -2.33 | capacitance, stage 2, -7.43 ps |
| path04 | fall | -4.10 | -0.08 | -2.06 | -1.96 | table, stage 3, -6.60 ps |
| path05 | rise | -0.83 | -0.09 | -0.62 | -0.12 | table, stage 3, -4.11 ps |
| path05 | fall | -1.05 | -0.00 | -0.57 | -0.47 | table, stage 3, -6.26 ps |
| path06 | rise | -3.43 | +1.21 | -2.62 | -2.02 | capacitance, stage 3, -4.09 ps |
| path06 | fall | -2.63 | +0.11 | -1.60 | -1.15 | table, stage 1, -6.86 ps |
| path07 | rise | +7.09 | +2.82 | +6.69 | -2.42 | table, stage 2, +24.14 ps |
| path07 | fall | +1.60 | +1.00 | +1.47 | -0.88 | table, stage 2, +10.87 ps |
| path08 | rise | -1.29 | -0.04 | -0.26 | -0.98 | capacitance, stage 3, -5.48 ps |
| path08 | fall | -2.78 | +0.04 | -1.62 | -1.20 | capacitance, stage 2, -7.24 ps |
| path09 | rise | -2.56 | +0.12 | -1.65 | -1.03 | table, stage 1, -11.32 ps |
| path09 | fall | -1.80 | +0.32 | -1.45 | -0.67 | table, stage 1, -16.02 ps |
| path10 | rise | -0.57 | +1.00 | -1.33 | -0.24 | table, stage 2, -7.46 ps |
| path10 | fall | -1.03 | +1.46 | -1.66 | -0.84 | slew, stage 2, +3.54 ps |
| path11 | rise | -0.06 | +0.43 | -0.33 | -0.16 | slew, stage 2, +4.69 ps |
| path11 | fall | +0.07 | +0.72 | -0.35 | -0.31 | slew, stage 2, +4.48 ps |
| path12 | rise | +0.46 | -0.04 | +1.11 | -0.60 | table, stage 2, +12.12 ps |
| path12 | fall | -0.20 | +0.77 | -0.18 | -0.79 | slew, stage 3, +8.37 ps |
| path13 | rise | -0.61 | +0.75 | -1.13 | -0.23 | table, stage 2, -5.42 ps |
| path13 | fall | +0.06 | +1.33 | -0.83 | -0.44 | slew, stage 3, +7.91 ps |
| path14 | rise | +0.93 | +1.68 | -0.50 | -0.25 | slew, stage 2, +8.31 ps |
| path14 | fall | -0.09 | +0.43 | -0.34 | -0.18 | slew, stage 2, +3.19 ps |
| path15 | rise | +1.10 | +0.48 | +0.83 | -0.21 | table, stage 2, +6.29 ps |
| path15 | fall | +2.48 | +4.23 | -0.91 | -0.83 | slew, stage 2, +18.81 ps |
| path16 | rise | -1.04 | +0.32 | -1.38 | +0.02 | table, stage 2, -7.73 ps |
| path16 | fall | -0.19 | +1.80 | -0.78 | -1.21 | slew, stage 3, +10.10 ps |
| path17 | rise | +0.11 | +0.92 | -0.23 | -0.57 | slew, stage 2, +7.83 ps |
| path17 | fall | -0.14 | +0.46 | -0.46 | -0.14 | slew, stage 3, +5.41 ps |
| path18 | rise | +1.12 | -0.11 | +2.37 | -1.13 | table, stage 2, +16.91 ps |
| path18 | fall | -1.99 | -0.06 | -1.14 | -0.78 | table, stage 1, -3.85 ps |
| path19 | rise | +0.18 | +1.54 | -0.52 | -0.83 | slew, stage 2, +8.26 ps |
| path19 | fall | -0.21 | +0.38 | -0.38 | -0.21 | slew, stage 3, +3.80 ps |
| path20 | rise | -1.31 | +0.01 | -0.15 | -1.17 | capacitance, stage 1, -6.35 ps |
| path20 | fall | -1.93 | +0.80 | -0.70 | -2.03 | capacitance, stage 2, -8.80 ps |

Over the 40 chain edges the mean error is -0.68 %, of which the slew term is +0.65 %, the table term -0.47 % and the capacitance term -0.86 %. The own lookup's errors lie between -4.60 % and +6.90 %. OpenSTA lies above ngspice on 12 chain edges and below it on 28, so it is neither consistently pessimistic nor optimistic.

## OpenSTA's slew merge

OpenSTA 3.1.0 gives an output pin the largest slew over every timing arc into it. That includes the arcs from side inputs that case analysis holds constant, taken at those inputs' zero slew, and the other timing groups of the same pin pair. Where a held side input's arc is slower, as on o311ai_4 where the A inputs switch through the PMOS stack, the next stage sees a slower input than the cell gives. On path10 with a falling input this put 132.6 ps from the A1 arc on fa_1's CIN where ngspice gave 30.6 ps, and the path came out 10.05 % above ngspice. Later OpenSTA versions leave held arcs out of the slew (The-OpenROAD-Project/OpenSTA pull request 401, "dcalc: no slew merge for constant disabled arcs"). `tcl/paths.tcl` therefore disables the side inputs' arcs of every stage with `set_disable_timing` beside the case analysis. The merge over the timing groups of the active pin pair remains, and it is the slew term above. Each stage delay is still the lookup of the stage's own timing group at OpenSTA's printed slew and load, which the check proves. The own lookup column gives the path delay with each stage's own transition table instead.

## Cost

The check's 40 decks took 185 CPU-s in ngspice and the 40 decks of this report 201 CPU-s, as each was simulated.
