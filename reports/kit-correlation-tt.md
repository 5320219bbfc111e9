# Kit correlation at tt

This report sets the library's delay and transition tables beside the kit's shipped tt tables, first on the plain netlists and then on the extracted ones. signoff's `reference` check compares every entry with the kit's table of the same arc wherever the entry lies inside the kit's slews and loads. The error of an entry is (own - kit) / kit, so a negative signed median means that the cell is faster than the kit. signoff pools the absolute errors of every extracted cell and judges their median against 10 %.

You can make it again with `python -m osocvgen.qa.kit_correlation` after `make` and `signoff run signoff/osocvgen.toml`. This copy was made on commit 7951bcf from signoff's `models/reference.tt.csv` and `report.json` of that run, with every cell extracted. The plain figures come from `reports/kit-correlation-plain-tt.csv`, the summary of the plain run on commit f663e1e.

## Cells and table kinds

| cell | table | plain entries | plain signed % | plain absolute % | extracted entries | extracted signed % | extracted absolute % |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 | all | 1568 | -17.8 | 17.8 | 1568 | +8.7 | 10.4 |
| sky130_fd_sc_hd__a2bb2o_1 | cell_rise | 392 | -15.8 | 15.8 | 392 | +10.9 | 10.9 |
| sky130_fd_sc_hd__a2bb2o_1 | cell_fall | 392 | -22.7 | 22.7 | 392 | +2.2 | 9.3 |
| sky130_fd_sc_hd__a2bb2o_1 | rise_transition | 392 | +2.0 | 11.0 | 392 | +11.8 | 11.8 |
| sky130_fd_sc_hd__a2bb2o_1 | fall_transition | 392 | -19.3 | 19.3 | 392 | +0.4 | 6.0 |
| sky130_fd_sc_hd__buf_1 | all | 203 | -6.9 | 12.2 | 196 | +10.1 | 10.1 |
| sky130_fd_sc_hd__buf_1 | cell_rise | 56 | -11.0 | 14.2 | 49 | +11.7 | 11.7 |
| sky130_fd_sc_hd__buf_1 | cell_fall | 49 | -8.1 | 8.1 | 49 | +9.6 | 9.6 |
| sky130_fd_sc_hd__buf_1 | rise_transition | 49 | +7.3 | 14.2 | 49 | +16.1 | 16.1 |
| sky130_fd_sc_hd__buf_1 | fall_transition | 49 | -10.7 | 10.7 | 49 | +1.5 | 1.6 |
| sky130_fd_sc_hd__clkinv_8 | all | 334 | -17.8 | 17.8 | 296 | -8.7 | 8.7 |
| sky130_fd_sc_hd__clkinv_8 | cell_rise | 77 | -16.4 | 16.4 | 63 | -9.2 | 9.2 |
| sky130_fd_sc_hd__clkinv_8 | cell_fall | 110 | -16.8 | 16.8 | 100 | -6.9 | 6.9 |
| sky130_fd_sc_hd__clkinv_8 | rise_transition | 70 | -18.3 | 18.3 | 63 | -12.1 | 12.1 |
| sky130_fd_sc_hd__clkinv_8 | fall_transition | 77 | -17.5 | 17.5 | 70 | -12.1 | 12.1 |
| sky130_fd_sc_hd__ebufn_2 | all | 392 | -4.0 | 6.3 | 392 | +11.8 | 11.8 |
| sky130_fd_sc_hd__ebufn_2 | cell_rise | 98 | -6.3 | 6.6 | 98 | +3.9 | 6.0 |
| sky130_fd_sc_hd__ebufn_2 | cell_fall | 98 | -7.4 | 7.4 | 98 | +14.0 | 14.0 |
| sky130_fd_sc_hd__ebufn_2 | rise_transition | 98 | +5.8 | 6.7 | 98 | +15.2 | 15.2 |
| sky130_fd_sc_hd__ebufn_2 | fall_transition | 98 | -0.7 | 4.9 | 98 | +17.3 | 17.3 |
| sky130_fd_sc_hd__fa_1 | all | - | - | - | 3528 | +6.7 | 8.2 |
| sky130_fd_sc_hd__fa_1 | cell_rise | - | - | - | 882 | +8.8 | 9.1 |
| sky130_fd_sc_hd__fa_1 | cell_fall | - | - | - | 882 | +2.3 | 4.7 |
| sky130_fd_sc_hd__fa_1 | rise_transition | - | - | - | 882 | +10.6 | 10.6 |
| sky130_fd_sc_hd__fa_1 | fall_transition | - | - | - | 882 | +3.7 | 6.7 |
| sky130_fd_sc_hd__mux2i_2 | all | 1318 | -22.9 | 22.9 | 1239 | -11.1 | 11.9 |
| sky130_fd_sc_hd__mux2i_2 | cell_rise | 294 | -25.8 | 25.8 | 294 | -15.1 | 15.1 |
| sky130_fd_sc_hd__mux2i_2 | cell_fall | 436 | -21.1 | 21.1 | 357 | -7.4 | 7.7 |
| sky130_fd_sc_hd__mux2i_2 | rise_transition | 294 | -25.7 | 25.7 | 294 | -16.1 | 16.1 |
| sky130_fd_sc_hd__mux2i_2 | fall_transition | 294 | -18.8 | 18.8 | 294 | -8.0 | 8.5 |
| sky130_fd_sc_hd__nand2_1 | all | 536 | +0.7 | 7.3 | 456 | +7.6 | 7.9 |
| sky130_fd_sc_hd__nand2_1 | cell_rise | 105 | +9.6 | 10.2 | 98 | +17.8 | 17.8 |
| sky130_fd_sc_hd__nand2_1 | cell_fall | 228 | -4.2 | 5.4 | 162 | +4.9 | 5.1 |
| sky130_fd_sc_hd__nand2_1 | rise_transition | 105 | +3.7 | 11.3 | 98 | +19.8 | 19.8 |
| sky130_fd_sc_hd__nand2_1 | fall_transition | 98 | -0.3 | 5.3 | 98 | +7.0 | 7.0 |
| sky130_fd_sc_hd__o311ai_4 (left out) | all | 3288 | -29.9 | 29.9 | 3084 | -18.6 | 18.7 |
| sky130_fd_sc_hd__o311ai_4 (left out) | cell_rise | 770 | -20.4 | 20.4 | 735 | -9.2 | 9.2 |
| sky130_fd_sc_hd__o311ai_4 (left out) | cell_fall | 1048 | -36.6 | 36.6 | 879 | -25.7 | 25.7 |
| sky130_fd_sc_hd__o311ai_4 (left out) | rise_transition | 735 | -27.2 | 27.2 | 735 | -15.3 | 15.3 |
| sky130_fd_sc_hd__o311ai_4 (left out) | fall_transition | 735 | -38.4 | 38.4 | 735 | -26.7 | 26.7 |

sky130_fd_sc_hd__fa_1 has no plain figures, because the plain run on commit f663e1e already characterised it on its extraction. sky130_fd_sc_hd__o311ai_4 is left out of the library and stands in signoff/pending, so its extracted figures come from the summary of the run on commit 7951bcf, made before it was left out.

## Where the error lies

The two cells furthest from the kit in the extracted run on commit 7951bcf are sky130_fd_sc_hd__o311ai_4 (18.7 %) and sky130_fd_sc_hd__mux2i_2 (11.9 %). For each of them, the tables below give the signed median in % of every table kind by the kit's input-slew index (index_1) and by its load index (index_2). An entry at a slew or load that refinement added lies between two kit indices, so it is left out of that axis.

### sky130_fd_sc_hd__o311ai_4

| table | slew 0 | slew 1 | slew 2 | slew 3 | slew 4 | slew 5 | slew 6 |
|---|---|---|---|---|---|---|---|
| cell_rise | -12.0 | -11.7 | -11.1 | -9.6 | -7.8 | -5.3 | -4.3 |
| cell_fall | -33.2 | -31.3 | -26.6 | -24.4 | -22.8 | -22.8 | -24.5 |
| rise_transition | -17.9 | -17.9 | -17.6 | -15.2 | -13.7 | -13.3 | -13.5 |
| fall_transition | -39.4 | -39.4 | -39.4 | -35.2 | -26.8 | -20.7 | -14.9 |

| table | load 0 | load 1 | load 2 | load 3 | load 4 | load 5 | load 6 |
|---|---|---|---|---|---|---|---|
| cell_rise | -8.2 | -8.3 | -8.6 | -9.0 | -9.5 | -9.9 | -10.8 |
| cell_fall | -30.4 | -30.2 | -30.0 | -27.4 | -26.2 | -22.2 | -21.3 |
| rise_transition | -15.9 | -15.3 | -14.4 | -15.2 | -15.8 | -13.9 | -15.7 |
| fall_transition | -29.1 | -28.7 | -27.9 | -26.5 | -24.7 | -25.0 | -24.7 |

By input slew the error of sky130_fd_sc_hd__o311ai_4 is largest in fall_transition at index 1 (-39.4 %), and by load in cell_fall at index 0 (-30.4 %).

### sky130_fd_sc_hd__mux2i_2

| table | slew 0 | slew 1 | slew 2 | slew 3 | slew 4 | slew 5 | slew 6 |
|---|---|---|---|---|---|---|---|
| cell_rise | -17.2 | -17.0 | -16.4 | -14.8 | -12.8 | -9.8 | -8.5 |
| cell_fall | -11.6 | -9.8 | -8.6 | -7.8 | -6.4 | -4.2 | -3.3 |
| rise_transition | -16.6 | -16.6 | -16.6 | -16.4 | -15.1 | -11.1 | -8.0 |
| fall_transition | -10.4 | -10.4 | -9.7 | -8.4 | -5.4 | -3.4 | -2.6 |

| table | load 0 | load 1 | load 2 | load 3 | load 4 | load 5 | load 6 |
|---|---|---|---|---|---|---|---|
| cell_rise | -13.7 | -13.8 | -14.3 | -14.1 | -14.6 | -15.5 | -16.3 |
| cell_fall | -8.4 | -8.3 | -8.1 | -7.8 | -7.3 | -6.8 | -6.4 |
| rise_transition | -10.7 | -11.4 | -12.3 | -14.1 | -16.2 | -16.7 | -16.8 |
| fall_transition | -4.7 | -5.3 | -6.4 | -7.0 | -8.5 | -8.3 | -8.3 |

By input slew the error of sky130_fd_sc_hd__mux2i_2 is largest in cell_rise at index 0 (-17.2 %), and by load in rise_transition at index 6 (-16.8 %).

### Fall tables of sky130_fd_sc_hd__o311ai_4 by side state

| arc and side state | cell_fall entries | cell_fall signed % | cell_fall absolute % | fall_transition entries | fall_transition signed % | fall_transition absolute % |
|---|---|---|---|---|---|---|
| A1-Y@!A2&!A3&B1&C1 | 49 | -11.0 | 12.0 | 49 | -22.8 | 22.8 |
| A2-Y@!A1&!A3&B1&C1 | 56 | -7.5 | 13.4 | 49 | -22.0 | 22.0 |
| A3-Y@!A1&!A2&B1&C1 | 56 | -6.4 | 11.0 | 49 | -18.9 | 18.9 |
| B1-Y@!A1&!A2&A3&C1 | 56 | -35.1 | 35.1 | 49 | -31.7 | 31.7 |
| B1-Y@!A1&A2&!A3&C1 | 56 | -21.5 | 21.5 | 49 | -27.1 | 27.1 |
| B1-Y@(!A1&A2&A3&C1)\|(A1&!A2&A3&C1) | 56 | -41.7 | 41.7 | 49 | -39.4 | 39.4 |
| B1-Y@A1&!A2&!A3&C1 | 56 | -12.7 | 12.7 | 49 | -22.8 | 22.8 |
| B1-Y@A1&A2&!A3&C1 | 56 | -30.2 | 30.2 | 49 | -36.6 | 36.6 |
| B1-Y@A1&A2&A3&C1 | 56 | -43.9 | 43.9 | 49 | -41.8 | 41.8 |
| C1-Y@!A1&!A2&A3&B1 | 63 | -36.7 | 36.7 | 49 | -28.5 | 28.5 |
| C1-Y@!A1&A2&!A3&B1 | 56 | -22.2 | 22.2 | 49 | -24.7 | 24.7 |
| C1-Y@(!A1&A2&A3&B1)\|(A1&!A2&A3&B1) | 72 | -40.5 | 40.5 | 49 | -38.1 | 38.1 |
| C1-Y@A1&!A2&!A3&B1 | 56 | -11.1 | 11.1 | 49 | -22.7 | 22.7 |
| C1-Y@A1&A2&!A3&B1 | 63 | -29.0 | 29.0 | 49 | -36.6 | 36.6 |
| C1-Y@A1&A2&A3&B1 | 72 | -42.4 | 42.4 | 49 | -41.8 | 41.8 |

The fall error is largest in cell_fall of B1-Y@A1&A2&A3&C1, at -43.9 %.

## Second simulation

Hypothesis: The kit's o311ai_4 fall tables were made on a netlist with wiring resistance, so on signoff's RC extraction of the same layout the fall delays come near the kit's.

The run on commit 7951bcf simulated 196 points of sky130_fd_sc_hd__o311ai_4 twice, once on the project's extracted netlist and once on the netlist of the hypothesis, with every other setting the same. The hypothesis is taken to explain the fast fall tables when its absolute median over all points lies within the 10 % bound of the extracted cells.

| arc | table | points | extracted signed % | extracted absolute % | hypothesis signed % | hypothesis absolute % |
|---|---|---|---|---|---|---|
| A1->Y when !A2&!A3&B1&C1 | cell_fall | 49 | -11.0 | 12.0 | +15.3 | 15.3 |
| A1->Y when !A2&!A3&B1&C1 | fall_transition | 49 | -22.8 | 22.8 | +22.7 | 22.7 |
| B1->Y when A1&A2&A3&C1 | cell_fall | 49 | -43.9 | 43.9 | -30.4 | 30.4 |
| B1->Y when A1&A2&A3&C1 | fall_transition | 49 | -41.8 | 41.8 | -19.8 | 19.8 |
| all | all | 196 | -27.9 | 27.9 | -2.3 | 20.7 |

The hypothesis netlist lies 20.7 % from the kit against 27.9 % for the extracted one, so the hypothesis does not explain the fast fall tables.

## Pooled medians

In the plain run on commit f663e1e, the entries of its summary pooled as follows.

| netlist kind | entries | pooled median % |
|---|---|---|
| plain | 7639 | 22.10 |
| extracted | 3528 | 8.24 |

signoff judged the run on commit 7951bcf as follows.

| netlist kind | pooled median % | signoff | signoff's text |
|---|---|---|---|
| extracted | 9.21 | pass | 9.2142 % (at most 10), the median of 7675 entries; sky130_fd_sc_hd__mux2i_2 is furthest, at 11.9% |
