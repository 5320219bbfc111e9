# Three-stage paths at tt

Each chain of `[[path]]` in `config/library.toml` is timed by OpenSTA on the merged library and by one ngspice run of the same three cells, for a rising and a falling input. OpenSTA's path delay must lie within 10 % of ngspice's for every chain and edge. The figures come from `python -m osocvgen.qa.paths --corner tt` on commit 1d6c296 (clean tree), and this report was written by `python -m osocvgen.qa.paths_report --corner tt` on the same checkout.

The list covers every cell of the merged library as a middle stage, every side state that a written `when` allows, and the first, a middle and the last interval of the first stage's slew index and of the last stage's load index, and the check fails when it stops doing so. o311ai_4 is left out of the library and stands in `signoff/pending`, so no chain names it. ebufn_2 is left out of the library and stands in `signoff/pending`, so no chain names it. The enable and disable arcs of ebufn_2 are no stage. A disabled output cannot drive the next stage, and the enable arc was not tried as one, because it needs its output started at the other rail.

14 chains give 28 chain edges. Every chain edge lies within the bound. The largest error is +4.09 % (path03, rise input).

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
| path01 | rise | 440.27 | 439.67 | +0.14 | pass | +0.14 |
| path01 | fall | 615.62 | 612.67 | +0.48 | pass | +0.40 |
| path02 | rise | 1108.65 | 1118.18 | -0.85 | pass | -0.85 |
| path02 | fall | 1031.49 | 1034.77 | -0.32 | pass | -0.49 |
| path03 | rise | 681.45 | 654.70 | +4.09 | pass | +1.75 |
| path03 | fall | 885.68 | 885.33 | +0.04 | pass | -0.44 |
| path04 | rise | 335.13 | 336.11 | -0.29 | pass | -0.29 |
| path04 | fall | 545.12 | 538.74 | +1.18 | pass | +1.18 |
| path05 | rise | 1131.15 | 1135.24 | -0.36 | pass | -0.80 |
| path05 | fall | 1287.84 | 1293.97 | -0.47 | pass | -0.52 |
| path06 | rise | 913.93 | 899.92 | +1.56 | pass | +1.56 |
| path06 | fall | 1039.04 | 1028.58 | +1.02 | pass | +1.01 |
| path07 | rise | 648.85 | 644.78 | +0.63 | pass | +0.60 |
| path07 | fall | 840.19 | 839.05 | +0.14 | pass | -0.13 |
| path08 | rise | 1178.81 | 1177.96 | +0.07 | pass | +0.01 |
| path08 | fall | 1590.48 | 1589.42 | +0.07 | pass | +0.03 |
| path09 | rise | 995.84 | 990.64 | +0.53 | pass | -0.41 |
| path09 | fall | 1358.78 | 1364.50 | -0.42 | pass | -0.42 |
| path10 | rise | 1036.00 | 1027.35 | +0.84 | pass | +0.00 |
| path10 | fall | 949.19 | 946.48 | +0.29 | pass | +0.13 |
| path11 | rise | 1144.56 | 1144.31 | +0.02 | pass | -0.24 |
| path11 | fall | 1416.87 | 1412.29 | +0.32 | pass | +0.32 |
| path12 | rise | 1338.23 | 1332.92 | +0.40 | pass | -0.51 |
| path12 | fall | 1703.68 | 1706.18 | -0.15 | pass | -0.82 |
| path13 | rise | 1142.48 | 1134.95 | +0.66 | pass | -0.14 |
| path13 | fall | 1466.89 | 1466.37 | +0.04 | pass | -0.03 |
| path14 | rise | 994.01 | 990.51 | +0.35 | pass | +0.35 |
| path14 | fall | 689.69 | 678.28 | +1.68 | pass | +0.90 |

## Causes

A second ngspice run of each chain and edge replaces the load of stages 1 and 2 (the next stage's pin) by an ideal capacitor of that pin's written capacitance for the edge, and drives the next stage from a copy of that node. Each stage's OpenSTA less ngspice delay then splits into three terms. The slew term is OpenSTA's delay less the stage's own table at the input slew of the ideal-capacitor run. The table term is that lookup less the stage's delay into the ideal capacitor, so it also holds the difference between the real input waveform and the ramp that the table was characterised with. The capacitance term is the delay into the ideal capacitor less the delay into the real pin. The terms below are summed over the three stages, in percent of ngspice's path delay, with the largest single stage term.

| chain | input | error % | slew % | table % | capacitance % | largest stage term |
|---|---|---|---|---|---|---|
| path01 | rise | +0.14 | -0.20 | -1.09 | +1.43 | capacitance, stage 1, +11.10 ps |
| path01 | fall | +0.48 | +0.17 | +0.13 | +0.18 | capacitance, stage 1, +8.58 ps |
| path02 | rise | -0.85 | +0.02 | -1.56 | +0.69 | table, stage 3, -10.52 ps |
| path02 | fall | -0.32 | +0.10 | -1.20 | +0.79 | table, stage 3, -7.31 ps |
| path03 | rise | +4.09 | +2.32 | +1.65 | +0.11 | table, stage 2, +14.91 ps |
| path03 | fall | +0.04 | +0.47 | -0.38 | -0.05 | slew, stage 3, +4.33 ps |
| path04 | rise | -0.29 | -0.35 | -2.84 | +2.90 | table, stage 3, -5.93 ps |
| path04 | fall | +1.18 | -0.03 | -0.64 | +1.86 | capacitance, stage 2, +4.51 ps |
| path05 | rise | -0.36 | +0.44 | -1.03 | +0.23 | table, stage 3, -9.43 ps |
| path05 | fall | -0.47 | +0.06 | -1.15 | +0.61 | table, stage 3, -11.98 ps |
| path06 | rise | +1.56 | -0.04 | +1.02 | +0.58 | table, stage 2, +9.76 ps |
| path06 | fall | +1.02 | -0.00 | +0.18 | +0.84 | table, stage 2, +9.94 ps |
| path07 | rise | +0.63 | +0.05 | -0.86 | +1.45 | capacitance, stage 1, +7.10 ps |
| path07 | fall | +0.14 | +0.22 | -0.51 | +0.43 | capacitance, stage 1, +6.56 ps |
| path08 | rise | +0.07 | +0.08 | -0.61 | +0.61 | capacitance, stage 2, +5.77 ps |
| path08 | fall | +0.07 | +0.03 | -0.17 | +0.21 | table, stage 3, -2.48 ps |
| path09 | rise | +0.53 | +0.98 | -1.02 | +0.57 | slew, stage 3, +9.39 ps |
| path09 | fall | -0.42 | +0.01 | -0.64 | +0.21 | table, stage 1, -10.76 ps |
| path10 | rise | +0.84 | +0.82 | -0.31 | +0.33 | slew, stage 2, +8.57 ps |
| path10 | fall | +0.29 | +0.16 | -0.80 | +0.92 | capacitance, stage 2, +6.02 ps |
| path11 | rise | +0.02 | +0.27 | -0.79 | +0.54 | table, stage 3, -4.43 ps |
| path11 | fall | +0.32 | -0.01 | +0.03 | +0.30 | capacitance, stage 1, +3.51 ps |
| path12 | rise | +0.40 | +0.92 | -0.94 | +0.41 | slew, stage 2, +11.36 ps |
| path12 | fall | -0.15 | +0.67 | -1.13 | +0.32 | table, stage 1, -10.38 ps |
| path13 | rise | +0.66 | +0.80 | -0.65 | +0.51 | slew, stage 3, +7.71 ps |
| path13 | fall | +0.04 | +0.06 | -0.46 | +0.44 | table, stage 3, -6.79 ps |
| path14 | rise | +0.35 | +0.03 | -0.07 | +0.39 | capacitance, stage 1, +10.55 ps |
| path14 | fall | +1.68 | +0.82 | -0.47 | +1.32 | capacitance, stage 1, +18.72 ps |

Over the 28 chain edges the mean error is +0.42 %, of which the slew term is +0.32 %, the table term -0.58 % and the capacitance term +0.68 %. The own lookup's errors lie between -0.85 % and +1.75 %. OpenSTA lies above ngspice on 21 chain edges and below it on 7, so it is neither consistently pessimistic nor optimistic.

## OpenSTA's slew merge

OpenSTA 3.1.0 gives an output pin the largest slew over every timing arc into it. That includes the arcs from side inputs that case analysis holds constant, taken at those inputs' zero slew, and the other timing groups of the same pin pair. Where a held side input's arc is slower, as on o311ai_4 where the A inputs switch through the PMOS stack, the next stage sees a slower input than the cell gives. In the chain list made before o311ai_4 was left out of the library, path10 ran from o311ai_4 B1 into fa_1's CIN. With a falling input this put 132.6 ps from the A1 arc on CIN where ngspice gave 30.6 ps, and the path came out 10.05 % above ngspice. Later OpenSTA versions leave held arcs out of the slew (The-OpenROAD-Project/OpenSTA pull request 401, "dcalc: no slew merge for constant disabled arcs"). `tcl/paths.tcl` therefore disables the side inputs' arcs of every stage with `set_disable_timing` beside the case analysis. The merge over the timing groups of the active pin pair remains, and it is the slew term above. Each stage delay is still the lookup of the stage's own timing group at OpenSTA's printed slew and load, which the check proves. The own lookup column gives the path delay with each stage's own transition table instead.

## Cost

The check's 28 decks took 80 CPU-s in ngspice and the 28 decks of this report 69 CPU-s, as each was simulated.
