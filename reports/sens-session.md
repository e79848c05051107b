# Supply sensitivity of the session's cells

## 1. Method

H0 is (d(V0 - dv) - d(V0)) / dv in ps/mV, positive when the delay grows as the supply drops (PSIJ correlation paper, section IV, Table 1), with V0 the corner's supply and dv = 10 mV. Each arc and output edge is run at the kit's middle index values (the fourth slew and the fourth load of the arc's own index_1 and index_2), the same point at every corner, in one ngspice deck a cell and corner (templates/sens.sp: reltol 1e-5, a step of 1 ps or less). The side state is the slowest at V0 and is held, with its input edge, at all three supplies. The central difference is the three-point derivative at V0.

Run: `alvos sens -cells {sg13g2_nand2_2 sg13g2_nor3_1 sg13g2_a21oi_1 sg13g2_xnor2_1 sg13g2_mux2_1 sg13g2_buf_8} -corners {shipped} -dv 10m`, started 2026-12-23 04:10 UTC, 59 s on 6 workers.

## 2. Sensitivity at each corner

The table gives H0 in ps/mV of each arc and output edge at each corner's supply; a failed point is marked failed.

| cell | arc | edge | fast_1p32V_m40C | fast_1p65V_m40C | slow_1p08V_125C | slow_1p35V_125C | typ_1p20V_25C | typ_1p50V_25C |
|---|---|---|---|---|---|---|---|---|
| sg13g2_nand2_2 | A->Y | rise | 0.2218 | 0.1339 | 0.6411 | 0.283 | 0.3547 | 0.181 |
| sg13g2_nand2_2 | A->Y | fall | 0.3302 | 0.1566 | 1.1583 | 0.4403 | 0.5922 | 0.2412 |
| sg13g2_nand2_2 | B->Y | rise | 0.2219 | 0.133 | 0.6498 | 0.287 | 0.3595 | 0.1811 |
| sg13g2_nand2_2 | B->Y | fall | 0.3676 | 0.1804 | 1.2103 | 0.4728 | 0.6343 | 0.2696 |
| sg13g2_nor3_1 | A->Y | rise | 0.6154 | 0.272 | 2.1932 | 0.9189 | 1.1665 | 0.512 |
| sg13g2_nor3_1 | A->Y | fall | 0.2284 | 0.1407 | 0.5858 | 0.2531 | 0.3243 | 0.1792 |
| sg13g2_nor3_1 | B->Y | rise | 0.5781 | 0.2526 | 2.1298 | 0.8773 | 1.1175 | 0.4797 |
| sg13g2_nor3_1 | B->Y | fall | 0.2286 | 0.1413 | 0.5764 | 0.2494 | 0.3197 | 0.1794 |
| sg13g2_nor3_1 | C->Y | rise | 0.529 | 0.2272 | 2.0349 | 0.8189 | 1.0496 | 0.4378 |
| sg13g2_nor3_1 | C->Y | fall | 0.2281 | 0.1414 | 0.5638 | 0.2443 | 0.3134 | 0.1791 |
| sg13g2_a21oi_1 | A1->Y | rise | 0.4121 | 0.1991 | 1.4213 | 0.6039 | 0.7644 | 0.3432 |
| sg13g2_a21oi_1 | A1->Y | fall | 0.3383 | 0.1621 | 1.1794 | 0.4507 | 0.6037 | 0.2481 |
| sg13g2_a21oi_1 | A2->Y | rise | 0.4194 | 0.2004 | 1.4462 | 0.6152 | 0.7776 | 0.3495 |
| sg13g2_a21oi_1 | A2->Y | fall | 0.3765 | 0.1875 | 1.2347 | 0.4843 | 0.6471 | 0.2772 |
| sg13g2_a21oi_1 | B1->Y | rise | 0.3681 | 0.1648 | 1.3587 | 0.5582 | 0.7112 | 0.3052 |
| sg13g2_a21oi_1 | B1->Y | fall | 0.2259 | 0.1363 | 0.5788 | 0.2474 | 0.3197 | 0.1753 |
| sg13g2_xnor2_1 | A->Y | rise | 0.4177 | 0.1995 | 1.4447 | 0.6135 | 0.7757 | 0.3478 |
| sg13g2_xnor2_1 | A->Y | fall | 0.3804 | 0.1889 | 1.3646 | 0.537 | 0.7361 | 0.2801 |
| sg13g2_xnor2_1 | B->Y | rise | 0.3736 | 0.1701 | 1.3715 | 0.5656 | 0.7186 | 0.3111 |
| sg13g2_xnor2_1 | B->Y | fall | 0.3733 | 0.1877 | 1.3686 | 0.5313 | 0.7327 | 0.2754 |
| sg13g2_mux2_1 | A0->X | rise | 0.3209 | 0.1474 | 0.9405 | 0.4225 | 0.5501 | 0.2531 |
| sg13g2_mux2_1 | A0->X | fall | 0.3051 | 0.1188 | 0.9361 | 0.3915 | 0.5301 | 0.2206 |
| sg13g2_mux2_1 | A1->X | rise | 0.3207 | 0.1474 | 0.9396 | 0.4223 | 0.5497 | 0.2529 |
| sg13g2_mux2_1 | A1->X | fall | 0.3051 | 0.1188 | 0.936 | 0.3914 | 0.5301 | 0.2206 |
| sg13g2_mux2_1 | S->X | rise | 0.3341 | 0.1379 | 1.113 | 0.4617 | 0.6187 | 0.2522 |
| sg13g2_mux2_1 | S->X | fall | 0.3557 | 0.1556 | 1.1298 | 0.4697 | 0.6353 | 0.2667 |
| sg13g2_buf_8 | A->X | rise | 0.2951 | 0.1339 | 0.8566 | 0.3822 | 0.5078 | 0.2288 |
| sg13g2_buf_8 | A->X | fall | 0.2677 | 0.1048 | 0.7869 | 0.3353 | 0.4596 | 0.1887 |

## 3. H0 against the central difference

The table gives, at each corner, the greatest difference between H0 and the central difference, relative to the central difference, and where it lies; 5% is the bound tests/sens.test holds at typ_1p20V_25C.

| corner | greatest difference | arc and edge |
|---|---|---|
| fast_1p32V_m40C | +1.56% | sg13g2_mux2_1 A1->X fall |
| fast_1p65V_m40C | +1.29% | sg13g2_buf_8 A->X fall |
| slow_1p08V_125C | +2.18% | sg13g2_nand2_2 A->Y fall |
| slow_1p35V_125C | +1.51% | sg13g2_xnor2_1 B->Y fall |
| typ_1p20V_25C | +1.82% | sg13g2_nand2_2 A->Y fall |
| typ_1p50V_25C | +1.39% | sg13g2_mux2_1 A1->X fall |

At extrapolation beyond the model range: extrapolation beyond the model range: supply 1.66 V is over the LV devices' 1.65 V (SG13G2 Process Specification, section 2.1).

## 4. typ_1p20V_25C in full

The table gives the side state, the input edge, the point and the three delays behind each figure at typ_1p20V_25C (1.19, 1.2 and 1.21 V).

| cell | arc | edge | state | input | slew_ns | load_pF | d_low_ps | d_mid_ps | d_high_ps | H0_ps/mV | central_ps/mV | diff_% |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_nand2_2 | A->Y | rise | B=1 | A fall | 0.3294 | 0.1296 | 335.660 | 332.113 | 328.670 | +0.3547 | +0.3495 | +1.50 |
| sg13g2_nand2_2 | A->Y | fall | B=1 | A rise | 0.3294 | 0.1296 | 424.959 | 419.037 | 413.326 | +0.5922 | +0.5817 | +1.82 |
| sg13g2_nand2_2 | B->Y | rise | A=1 | B fall | 0.3294 | 0.1296 | 339.576 | 335.982 | 332.493 | +0.3595 | +0.3542 | +1.49 |
| sg13g2_nand2_2 | B->Y | fall | A=1 | B rise | 0.3294 | 0.1296 | 420.971 | 414.629 | 408.503 | +0.6343 | +0.6234 | +1.74 |
| sg13g2_nor3_1 | A->Y | rise | B=0,C=0 | A fall | 0.3294 | 0.0648 | 735.851 | 724.186 | 712.893 | +1.1665 | +1.1479 | +1.62 |
| sg13g2_nor3_1 | A->Y | fall | B=0,C=0 | A rise | 0.3294 | 0.0648 | 309.536 | 306.293 | 303.149 | +0.3243 | +0.3194 | +1.54 |
| sg13g2_nor3_1 | B->Y | rise | A=0,C=0 | B fall | 0.3294 | 0.0648 | 738.408 | 727.233 | 716.423 | +1.1175 | +1.0993 | +1.66 |
| sg13g2_nor3_1 | B->Y | fall | A=0,C=0 | B rise | 0.3294 | 0.0648 | 306.222 | 303.025 | 299.924 | +0.3197 | +0.3149 | +1.53 |
| sg13g2_nor3_1 | C->Y | rise | A=0,B=0 | C fall | 0.3294 | 0.0648 | 725.441 | 714.945 | 704.804 | +1.0496 | +1.0319 | +1.72 |
| sg13g2_nor3_1 | C->Y | fall | A=0,B=0 | C rise | 0.3294 | 0.0648 | 301.870 | 298.736 | 295.696 | +0.3134 | +0.3087 | +1.52 |
| sg13g2_a21oi_1 | A1->Y | rise | A2=1,B1=0 | A1 fall | 0.3294 | 0.0648 | 526.200 | 518.556 | 511.151 | +0.7644 | +0.7524 | +1.58 |
| sg13g2_a21oi_1 | A1->Y | fall | A2=1,B1=0 | A1 rise | 0.3294 | 0.0648 | 431.830 | 425.793 | 419.971 | +0.6037 | +0.5929 | +1.81 |
| sg13g2_a21oi_1 | A2->Y | rise | A1=1,B1=0 | A2 fall | 0.3294 | 0.0648 | 536.131 | 528.355 | 520.821 | +0.7776 | +0.7655 | +1.58 |
| sg13g2_a21oi_1 | A2->Y | fall | A1=1,B1=0 | A2 rise | 0.3294 | 0.0648 | 428.953 | 422.482 | 416.232 | +0.6471 | +0.6361 | +1.74 |
| sg13g2_a21oi_1 | B1->Y | rise | A1=1,A2=0 | B1 fall | 0.3294 | 0.0648 | 534.927 | 527.816 | 520.937 | +0.7112 | +0.6995 | +1.67 |
| sg13g2_a21oi_1 | B1->Y | fall | A1=1,A2=0 | B1 rise | 0.3294 | 0.0648 | 306.822 | 303.625 | 300.526 | +0.3197 | +0.3148 | +1.55 |
| sg13g2_xnor2_1 | A->Y | rise | B=0 | A fall | 0.3294 | 0.0648 | 535.421 | 527.664 | 520.149 | +0.7757 | +0.7636 | +1.59 |
| sg13g2_xnor2_1 | A->Y | fall | B=1 | A fall | 0.3294 | 0.0648 | 440.925 | 433.564 | 426.459 | +0.7361 | +0.7233 | +1.77 |
| sg13g2_xnor2_1 | B->Y | rise | A=0 | B fall | 0.3294 | 0.0648 | 539.427 | 532.241 | 525.289 | +0.7186 | +0.7069 | +1.66 |
| sg13g2_xnor2_1 | B->Y | fall | A=1 | B fall | 0.3294 | 0.0648 | 427.362 | 420.036 | 412.968 | +0.7327 | +0.7197 | +1.80 |
| sg13g2_mux2_1 | A0->X | rise | A1=0,S=0 | A0 rise | 0.3294 | 0.0648 | 364.752 | 359.252 | 353.911 | +0.5501 | +0.5421 | +1.48 |
| sg13g2_mux2_1 | A0->X | fall | A1=0,S=0 | A0 fall | 0.3294 | 0.0648 | 373.291 | 367.990 | 362.858 | +0.5301 | +0.5216 | +1.62 |
| sg13g2_mux2_1 | A1->X | rise | A0=0,S=1 | A1 rise | 0.3294 | 0.0648 | 364.626 | 359.129 | 353.792 | +0.5497 | +0.5417 | +1.48 |
| sg13g2_mux2_1 | A1->X | fall | A0=0,S=1 | A1 fall | 0.3294 | 0.0648 | 373.302 | 368.001 | 362.869 | +0.5301 | +0.5216 | +1.62 |
| sg13g2_mux2_1 | S->X | rise | A0=1,A1=0 | S fall | 0.3294 | 0.0648 | 386.209 | 380.022 | 374.038 | +0.6187 | +0.6085 | +1.67 |
| sg13g2_mux2_1 | S->X | fall | A0=1,A1=0 | S rise | 0.3294 | 0.0648 | 387.376 | 381.023 | 374.878 | +0.6353 | +0.6249 | +1.67 |
| sg13g2_buf_8 | A->X | rise | - | A rise | 0.3294 | 0.5184 | 333.542 | 328.464 | 323.535 | +0.5078 | +0.5004 | +1.49 |
| sg13g2_buf_8 | A->X | fall | - | A fall | 0.3294 | 0.5184 | 309.271 | 304.674 | 300.223 | +0.4596 | +0.4524 | +1.60 |
