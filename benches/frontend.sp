* ------------------------------------------------------------------------------
* frontend.sp -- frontend decode, clock and strobe over all 256 codes
* ------------------------------------------------------------------------------

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.param vdd=1.8 dvdd=1.8

.include "../spice/frontend.spice"

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------

Xfe d0 d1 d2 d3 d4 d5 d6 d7 clk rst_n
+ col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15
+ colb0 colb1 colb2 colb3 colb4 colb5 colb6 colb7 colb8 colb9 colb10 colb11 colb12 colb13 colb14 colb15
+ row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ rowb0 rowb1 rowb2 rowb3 rowb4 rowb5 rowb6 rowb7 rowb8 rowb9 rowb10 rowb11 rowb12 rowb13 rowb14 rowb15
+ stb stbb dvdd 0 frontend

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

Vdvdd      dvdd         0     {dvdd}

* 20 MHz, rising edges at 25 ns and every 50 ns after
Vclk       clk_source   0     PULSE(0 {dvdd} 25n 0.5n 0.5n 24.5n 50n)
Rclk       clk_source   clk   50

* reset for two periods, released while the clock is low
Vrst_n     rst_n_source 0     PWL(0 0 110n 0 110.5n {dvdd})
Rrst_n     rst_n_source rst_n 50

* ------------------------------------------------------------------------------
* Data
* ------------------------------------------------------------------------------
* Code 255 is held through reset to show the clear. After reset, period p,
* counted from 0 at time 0, carries code 167 (p - 1) mod 256: every code once,
* with many bits changing at each step, 2 ns after the falling edge.

Vd0        d0_source   0     PWL(
+ 0 {dvdd}  152n {dvdd} 152.5n 0  202n 0 202.5n {dvdd}  252n {dvdd} 252.5n 0  302n 0 302.5n {dvdd}  352n {dvdd} 352.5n 0
+ 402n 0 402.5n {dvdd}  452n {dvdd} 452.5n 0  502n 0 502.5n {dvdd}  552n {dvdd} 552.5n 0  602n 0 602.5n {dvdd}  652n {dvdd} 652.5n 0
+ 702n 0 702.5n {dvdd}  752n {dvdd} 752.5n 0  802n 0 802.5n {dvdd}  852n {dvdd} 852.5n 0  902n 0 902.5n {dvdd}  952n {dvdd} 952.5n 0
+ 1002n 0 1002.5n {dvdd}  1052n {dvdd} 1052.5n 0  1102n 0 1102.5n {dvdd}  1152n {dvdd} 1152.5n 0  1202n 0 1202.5n {dvdd}  1252n {dvdd} 1252.5n 0
+ 1302n 0 1302.5n {dvdd}  1352n {dvdd} 1352.5n 0  1402n 0 1402.5n {dvdd}  1452n {dvdd} 1452.5n 0  1502n 0 1502.5n {dvdd}  1552n {dvdd} 1552.5n 0
+ 1602n 0 1602.5n {dvdd}  1652n {dvdd} 1652.5n 0  1702n 0 1702.5n {dvdd}  1752n {dvdd} 1752.5n 0  1802n 0 1802.5n {dvdd}  1852n {dvdd} 1852.5n 0
+ 1902n 0 1902.5n {dvdd}  1952n {dvdd} 1952.5n 0  2002n 0 2002.5n {dvdd}  2052n {dvdd} 2052.5n 0  2102n 0 2102.5n {dvdd}  2152n {dvdd} 2152.5n 0
+ 2202n 0 2202.5n {dvdd}  2252n {dvdd} 2252.5n 0  2302n 0 2302.5n {dvdd}  2352n {dvdd} 2352.5n 0  2402n 0 2402.5n {dvdd}  2452n {dvdd} 2452.5n 0
+ 2502n 0 2502.5n {dvdd}  2552n {dvdd} 2552.5n 0  2602n 0 2602.5n {dvdd}  2652n {dvdd} 2652.5n 0  2702n 0 2702.5n {dvdd}  2752n {dvdd} 2752.5n 0
+ 2802n 0 2802.5n {dvdd}  2852n {dvdd} 2852.5n 0  2902n 0 2902.5n {dvdd}  2952n {dvdd} 2952.5n 0  3002n 0 3002.5n {dvdd}  3052n {dvdd} 3052.5n 0
+ 3102n 0 3102.5n {dvdd}  3152n {dvdd} 3152.5n 0  3202n 0 3202.5n {dvdd}  3252n {dvdd} 3252.5n 0  3302n 0 3302.5n {dvdd}  3352n {dvdd} 3352.5n 0
+ 3402n 0 3402.5n {dvdd}  3452n {dvdd} 3452.5n 0  3502n 0 3502.5n {dvdd}  3552n {dvdd} 3552.5n 0  3602n 0 3602.5n {dvdd}  3652n {dvdd} 3652.5n 0
+ 3702n 0 3702.5n {dvdd}  3752n {dvdd} 3752.5n 0  3802n 0 3802.5n {dvdd}  3852n {dvdd} 3852.5n 0  3902n 0 3902.5n {dvdd}  3952n {dvdd} 3952.5n 0
+ 4002n 0 4002.5n {dvdd}  4052n {dvdd} 4052.5n 0  4102n 0 4102.5n {dvdd}  4152n {dvdd} 4152.5n 0  4202n 0 4202.5n {dvdd}  4252n {dvdd} 4252.5n 0
+ 4302n 0 4302.5n {dvdd}  4352n {dvdd} 4352.5n 0  4402n 0 4402.5n {dvdd}  4452n {dvdd} 4452.5n 0  4502n 0 4502.5n {dvdd}  4552n {dvdd} 4552.5n 0
+ 4602n 0 4602.5n {dvdd}  4652n {dvdd} 4652.5n 0  4702n 0 4702.5n {dvdd}  4752n {dvdd} 4752.5n 0  4802n 0 4802.5n {dvdd}  4852n {dvdd} 4852.5n 0
+ 4902n 0 4902.5n {dvdd}  4952n {dvdd} 4952.5n 0  5002n 0 5002.5n {dvdd}  5052n {dvdd} 5052.5n 0  5102n 0 5102.5n {dvdd}  5152n {dvdd} 5152.5n 0
+ 5202n 0 5202.5n {dvdd}  5252n {dvdd} 5252.5n 0  5302n 0 5302.5n {dvdd}  5352n {dvdd} 5352.5n 0  5402n 0 5402.5n {dvdd}  5452n {dvdd} 5452.5n 0
+ 5502n 0 5502.5n {dvdd}  5552n {dvdd} 5552.5n 0  5602n 0 5602.5n {dvdd}  5652n {dvdd} 5652.5n 0  5702n 0 5702.5n {dvdd}  5752n {dvdd} 5752.5n 0
+ 5802n 0 5802.5n {dvdd}  5852n {dvdd} 5852.5n 0  5902n 0 5902.5n {dvdd}  5952n {dvdd} 5952.5n 0  6002n 0 6002.5n {dvdd}  6052n {dvdd} 6052.5n 0
+ 6102n 0 6102.5n {dvdd}  6152n {dvdd} 6152.5n 0  6202n 0 6202.5n {dvdd}  6252n {dvdd} 6252.5n 0  6302n 0 6302.5n {dvdd}  6352n {dvdd} 6352.5n 0
+ 6402n 0 6402.5n {dvdd}  6452n {dvdd} 6452.5n 0  6502n 0 6502.5n {dvdd}  6552n {dvdd} 6552.5n 0  6602n 0 6602.5n {dvdd}  6652n {dvdd} 6652.5n 0
+ 6702n 0 6702.5n {dvdd}  6752n {dvdd} 6752.5n 0  6802n 0 6802.5n {dvdd}  6852n {dvdd} 6852.5n 0  6902n 0 6902.5n {dvdd}  6952n {dvdd} 6952.5n 0
+ 7002n 0 7002.5n {dvdd}  7052n {dvdd} 7052.5n 0  7102n 0 7102.5n {dvdd}  7152n {dvdd} 7152.5n 0  7202n 0 7202.5n {dvdd}  7252n {dvdd} 7252.5n 0
+ 7302n 0 7302.5n {dvdd}  7352n {dvdd} 7352.5n 0  7402n 0 7402.5n {dvdd}  7452n {dvdd} 7452.5n 0  7502n 0 7502.5n {dvdd}  7552n {dvdd} 7552.5n 0
+ 7602n 0 7602.5n {dvdd}  7652n {dvdd} 7652.5n 0  7702n 0 7702.5n {dvdd}  7752n {dvdd} 7752.5n 0  7802n 0 7802.5n {dvdd}  7852n {dvdd} 7852.5n 0
+ 7902n 0 7902.5n {dvdd}  7952n {dvdd} 7952.5n 0  8002n 0 8002.5n {dvdd}  8052n {dvdd} 8052.5n 0  8102n 0 8102.5n {dvdd}  8152n {dvdd} 8152.5n 0
+ 8202n 0 8202.5n {dvdd}  8252n {dvdd} 8252.5n 0  8302n 0 8302.5n {dvdd}  8352n {dvdd} 8352.5n 0  8402n 0 8402.5n {dvdd}  8452n {dvdd} 8452.5n 0
+ 8502n 0 8502.5n {dvdd}  8552n {dvdd} 8552.5n 0  8602n 0 8602.5n {dvdd}  8652n {dvdd} 8652.5n 0  8702n 0 8702.5n {dvdd}  8752n {dvdd} 8752.5n 0
+ 8802n 0 8802.5n {dvdd}  8852n {dvdd} 8852.5n 0  8902n 0 8902.5n {dvdd}  8952n {dvdd} 8952.5n 0  9002n 0 9002.5n {dvdd}  9052n {dvdd} 9052.5n 0
+ 9102n 0 9102.5n {dvdd}  9152n {dvdd} 9152.5n 0  9202n 0 9202.5n {dvdd}  9252n {dvdd} 9252.5n 0  9302n 0 9302.5n {dvdd}  9352n {dvdd} 9352.5n 0
+ 9402n 0 9402.5n {dvdd}  9452n {dvdd} 9452.5n 0  9502n 0 9502.5n {dvdd}  9552n {dvdd} 9552.5n 0  9602n 0 9602.5n {dvdd}  9652n {dvdd} 9652.5n 0
+ 9702n 0 9702.5n {dvdd}  9752n {dvdd} 9752.5n 0  9802n 0 9802.5n {dvdd}  9852n {dvdd} 9852.5n 0  9902n 0 9902.5n {dvdd}  9952n {dvdd} 9952.5n 0
+ 10002n 0 10002.5n {dvdd}  10052n {dvdd} 10052.5n 0  10102n 0 10102.5n {dvdd}  10152n {dvdd} 10152.5n 0  10202n 0 10202.5n {dvdd}  10252n {dvdd} 10252.5n 0
+ 10302n 0 10302.5n {dvdd}  10352n {dvdd} 10352.5n 0  10402n 0 10402.5n {dvdd}  10452n {dvdd} 10452.5n 0  10502n 0 10502.5n {dvdd}  10552n {dvdd} 10552.5n 0
+ 10602n 0 10602.5n {dvdd}  10652n {dvdd} 10652.5n 0  10702n 0 10702.5n {dvdd}  10752n {dvdd} 10752.5n 0  10802n 0 10802.5n {dvdd}  10852n {dvdd} 10852.5n 0
+ 10902n 0 10902.5n {dvdd}  10952n {dvdd} 10952.5n 0  11002n 0 11002.5n {dvdd}  11052n {dvdd} 11052.5n 0  11102n 0 11102.5n {dvdd}  11152n {dvdd} 11152.5n 0
+ 11202n 0 11202.5n {dvdd}  11252n {dvdd} 11252.5n 0  11302n 0 11302.5n {dvdd}  11352n {dvdd} 11352.5n 0  11402n 0 11402.5n {dvdd}  11452n {dvdd} 11452.5n 0
+ 11502n 0 11502.5n {dvdd}  11552n {dvdd} 11552.5n 0  11602n 0 11602.5n {dvdd}  11652n {dvdd} 11652.5n 0  11702n 0 11702.5n {dvdd}  11752n {dvdd} 11752.5n 0
+ 11802n 0 11802.5n {dvdd}  11852n {dvdd} 11852.5n 0  11902n 0 11902.5n {dvdd}  11952n {dvdd} 11952.5n 0  12002n 0 12002.5n {dvdd}  12052n {dvdd} 12052.5n 0
+ 12102n 0 12102.5n {dvdd}  12152n {dvdd} 12152.5n 0  12202n 0 12202.5n {dvdd}  12252n {dvdd} 12252.5n 0  12302n 0 12302.5n {dvdd}  12352n {dvdd} 12352.5n 0
+ 12402n 0 12402.5n {dvdd}  12452n {dvdd} 12452.5n 0  12502n 0 12502.5n {dvdd}  12552n {dvdd} 12552.5n 0  12602n 0 12602.5n {dvdd}  12652n {dvdd} 12652.5n 0
+ 12702n 0 12702.5n {dvdd}  12752n {dvdd} 12752.5n 0  12802n 0 12802.5n {dvdd}  12852n {dvdd} 12852.5n 0
+ )

Vd1        d1_source   0     PWL(
+ 0 {dvdd}  202n {dvdd} 202.5n 0  302n 0 302.5n {dvdd}  402n {dvdd} 402.5n 0  502n 0 502.5n {dvdd}  602n {dvdd} 602.5n 0
+ 702n 0 702.5n {dvdd}  802n {dvdd} 802.5n 0  902n 0 902.5n {dvdd}  1002n {dvdd} 1002.5n 0  1102n 0 1102.5n {dvdd}  1202n {dvdd} 1202.5n 0
+ 1302n 0 1302.5n {dvdd}  1402n {dvdd} 1402.5n 0  1502n 0 1502.5n {dvdd}  1602n {dvdd} 1602.5n 0  1702n 0 1702.5n {dvdd}  1802n {dvdd} 1802.5n 0
+ 1902n 0 1902.5n {dvdd}  2002n {dvdd} 2002.5n 0  2102n 0 2102.5n {dvdd}  2202n {dvdd} 2202.5n 0  2302n 0 2302.5n {dvdd}  2402n {dvdd} 2402.5n 0
+ 2502n 0 2502.5n {dvdd}  2602n {dvdd} 2602.5n 0  2702n 0 2702.5n {dvdd}  2802n {dvdd} 2802.5n 0  2902n 0 2902.5n {dvdd}  3002n {dvdd} 3002.5n 0
+ 3102n 0 3102.5n {dvdd}  3202n {dvdd} 3202.5n 0  3302n 0 3302.5n {dvdd}  3402n {dvdd} 3402.5n 0  3502n 0 3502.5n {dvdd}  3602n {dvdd} 3602.5n 0
+ 3702n 0 3702.5n {dvdd}  3802n {dvdd} 3802.5n 0  3902n 0 3902.5n {dvdd}  4002n {dvdd} 4002.5n 0  4102n 0 4102.5n {dvdd}  4202n {dvdd} 4202.5n 0
+ 4302n 0 4302.5n {dvdd}  4402n {dvdd} 4402.5n 0  4502n 0 4502.5n {dvdd}  4602n {dvdd} 4602.5n 0  4702n 0 4702.5n {dvdd}  4802n {dvdd} 4802.5n 0
+ 4902n 0 4902.5n {dvdd}  5002n {dvdd} 5002.5n 0  5102n 0 5102.5n {dvdd}  5202n {dvdd} 5202.5n 0  5302n 0 5302.5n {dvdd}  5402n {dvdd} 5402.5n 0
+ 5502n 0 5502.5n {dvdd}  5602n {dvdd} 5602.5n 0  5702n 0 5702.5n {dvdd}  5802n {dvdd} 5802.5n 0  5902n 0 5902.5n {dvdd}  6002n {dvdd} 6002.5n 0
+ 6102n 0 6102.5n {dvdd}  6202n {dvdd} 6202.5n 0  6302n 0 6302.5n {dvdd}  6402n {dvdd} 6402.5n 0  6502n 0 6502.5n {dvdd}  6602n {dvdd} 6602.5n 0
+ 6702n 0 6702.5n {dvdd}  6802n {dvdd} 6802.5n 0  6902n 0 6902.5n {dvdd}  7002n {dvdd} 7002.5n 0  7102n 0 7102.5n {dvdd}  7202n {dvdd} 7202.5n 0
+ 7302n 0 7302.5n {dvdd}  7402n {dvdd} 7402.5n 0  7502n 0 7502.5n {dvdd}  7602n {dvdd} 7602.5n 0  7702n 0 7702.5n {dvdd}  7802n {dvdd} 7802.5n 0
+ 7902n 0 7902.5n {dvdd}  8002n {dvdd} 8002.5n 0  8102n 0 8102.5n {dvdd}  8202n {dvdd} 8202.5n 0  8302n 0 8302.5n {dvdd}  8402n {dvdd} 8402.5n 0
+ 8502n 0 8502.5n {dvdd}  8602n {dvdd} 8602.5n 0  8702n 0 8702.5n {dvdd}  8802n {dvdd} 8802.5n 0  8902n 0 8902.5n {dvdd}  9002n {dvdd} 9002.5n 0
+ 9102n 0 9102.5n {dvdd}  9202n {dvdd} 9202.5n 0  9302n 0 9302.5n {dvdd}  9402n {dvdd} 9402.5n 0  9502n 0 9502.5n {dvdd}  9602n {dvdd} 9602.5n 0
+ 9702n 0 9702.5n {dvdd}  9802n {dvdd} 9802.5n 0  9902n 0 9902.5n {dvdd}  10002n {dvdd} 10002.5n 0  10102n 0 10102.5n {dvdd}  10202n {dvdd} 10202.5n 0
+ 10302n 0 10302.5n {dvdd}  10402n {dvdd} 10402.5n 0  10502n 0 10502.5n {dvdd}  10602n {dvdd} 10602.5n 0  10702n 0 10702.5n {dvdd}  10802n {dvdd} 10802.5n 0
+ 10902n 0 10902.5n {dvdd}  11002n {dvdd} 11002.5n 0  11102n 0 11102.5n {dvdd}  11202n {dvdd} 11202.5n 0  11302n 0 11302.5n {dvdd}  11402n {dvdd} 11402.5n 0
+ 11502n 0 11502.5n {dvdd}  11602n {dvdd} 11602.5n 0  11702n 0 11702.5n {dvdd}  11802n {dvdd} 11802.5n 0  11902n 0 11902.5n {dvdd}  12002n {dvdd} 12002.5n 0
+ 12102n 0 12102.5n {dvdd}  12202n {dvdd} 12202.5n 0  12302n 0 12302.5n {dvdd}  12402n {dvdd} 12402.5n 0  12502n 0 12502.5n {dvdd}  12602n {dvdd} 12602.5n 0
+ 12702n 0 12702.5n {dvdd}  12802n {dvdd} 12802.5n 0
+ )

Vd2        d2_source   0     PWL(
+ 0 {dvdd}  302n {dvdd} 302.5n 0  502n 0 502.5n {dvdd}  702n {dvdd} 702.5n 0  902n 0 902.5n {dvdd}  1102n {dvdd} 1102.5n 0
+ 1302n 0 1302.5n {dvdd}  1502n {dvdd} 1502.5n 0  1702n 0 1702.5n {dvdd}  1902n {dvdd} 1902.5n 0  2102n 0 2102.5n {dvdd}  2302n {dvdd} 2302.5n 0
+ 2502n 0 2502.5n {dvdd}  2702n {dvdd} 2702.5n 0  2902n 0 2902.5n {dvdd}  3102n {dvdd} 3102.5n 0  3302n 0 3302.5n {dvdd}  3502n {dvdd} 3502.5n 0
+ 3702n 0 3702.5n {dvdd}  3902n {dvdd} 3902.5n 0  4102n 0 4102.5n {dvdd}  4302n {dvdd} 4302.5n 0  4502n 0 4502.5n {dvdd}  4702n {dvdd} 4702.5n 0
+ 4902n 0 4902.5n {dvdd}  5102n {dvdd} 5102.5n 0  5302n 0 5302.5n {dvdd}  5502n {dvdd} 5502.5n 0  5702n 0 5702.5n {dvdd}  5902n {dvdd} 5902.5n 0
+ 6102n 0 6102.5n {dvdd}  6302n {dvdd} 6302.5n 0  6502n 0 6502.5n {dvdd}  6702n {dvdd} 6702.5n 0  6902n 0 6902.5n {dvdd}  7102n {dvdd} 7102.5n 0
+ 7302n 0 7302.5n {dvdd}  7502n {dvdd} 7502.5n 0  7702n 0 7702.5n {dvdd}  7902n {dvdd} 7902.5n 0  8102n 0 8102.5n {dvdd}  8302n {dvdd} 8302.5n 0
+ 8502n 0 8502.5n {dvdd}  8702n {dvdd} 8702.5n 0  8902n 0 8902.5n {dvdd}  9102n {dvdd} 9102.5n 0  9302n 0 9302.5n {dvdd}  9502n {dvdd} 9502.5n 0
+ 9702n 0 9702.5n {dvdd}  9902n {dvdd} 9902.5n 0  10102n 0 10102.5n {dvdd}  10302n {dvdd} 10302.5n 0  10502n 0 10502.5n {dvdd}  10702n {dvdd} 10702.5n 0
+ 10902n 0 10902.5n {dvdd}  11102n {dvdd} 11102.5n 0  11302n 0 11302.5n {dvdd}  11502n {dvdd} 11502.5n 0  11702n 0 11702.5n {dvdd}  11902n {dvdd} 11902.5n 0
+ 12102n 0 12102.5n {dvdd}  12302n {dvdd} 12302.5n 0  12502n 0 12502.5n {dvdd}  12702n {dvdd} 12702.5n 0
+ )

Vd3        d3_source   0     PWL(
+ 0 {dvdd}  102n {dvdd} 102.5n 0  152n 0 152.5n {dvdd}  202n {dvdd} 202.5n 0  252n 0 252.5n {dvdd}  302n {dvdd} 302.5n 0
+ 352n 0 352.5n {dvdd}  402n {dvdd} 402.5n 0  452n 0 452.5n {dvdd}  552n {dvdd} 552.5n 0  602n 0 602.5n {dvdd}  652n {dvdd} 652.5n 0
+ 702n 0 702.5n {dvdd}  752n {dvdd} 752.5n 0  802n 0 802.5n {dvdd}  852n {dvdd} 852.5n 0  952n 0 952.5n {dvdd}  1002n {dvdd} 1002.5n 0
+ 1052n 0 1052.5n {dvdd}  1102n {dvdd} 1102.5n 0  1152n 0 1152.5n {dvdd}  1202n {dvdd} 1202.5n 0  1252n 0 1252.5n {dvdd}  1352n {dvdd} 1352.5n 0
+ 1402n 0 1402.5n {dvdd}  1452n {dvdd} 1452.5n 0  1502n 0 1502.5n {dvdd}  1552n {dvdd} 1552.5n 0  1602n 0 1602.5n {dvdd}  1652n {dvdd} 1652.5n 0
+ 1752n 0 1752.5n {dvdd}  1802n {dvdd} 1802.5n 0  1852n 0 1852.5n {dvdd}  1902n {dvdd} 1902.5n 0  1952n 0 1952.5n {dvdd}  2002n {dvdd} 2002.5n 0
+ 2052n 0 2052.5n {dvdd}  2152n {dvdd} 2152.5n 0  2202n 0 2202.5n {dvdd}  2252n {dvdd} 2252.5n 0  2302n 0 2302.5n {dvdd}  2352n {dvdd} 2352.5n 0
+ 2402n 0 2402.5n {dvdd}  2452n {dvdd} 2452.5n 0  2552n 0 2552.5n {dvdd}  2602n {dvdd} 2602.5n 0  2652n 0 2652.5n {dvdd}  2702n {dvdd} 2702.5n 0
+ 2752n 0 2752.5n {dvdd}  2802n {dvdd} 2802.5n 0  2852n 0 2852.5n {dvdd}  2952n {dvdd} 2952.5n 0  3002n 0 3002.5n {dvdd}  3052n {dvdd} 3052.5n 0
+ 3102n 0 3102.5n {dvdd}  3152n {dvdd} 3152.5n 0  3202n 0 3202.5n {dvdd}  3252n {dvdd} 3252.5n 0  3352n 0 3352.5n {dvdd}  3402n {dvdd} 3402.5n 0
+ 3452n 0 3452.5n {dvdd}  3502n {dvdd} 3502.5n 0  3552n 0 3552.5n {dvdd}  3602n {dvdd} 3602.5n 0  3652n 0 3652.5n {dvdd}  3752n {dvdd} 3752.5n 0
+ 3802n 0 3802.5n {dvdd}  3852n {dvdd} 3852.5n 0  3902n 0 3902.5n {dvdd}  3952n {dvdd} 3952.5n 0  4002n 0 4002.5n {dvdd}  4052n {dvdd} 4052.5n 0
+ 4152n 0 4152.5n {dvdd}  4202n {dvdd} 4202.5n 0  4252n 0 4252.5n {dvdd}  4302n {dvdd} 4302.5n 0  4352n 0 4352.5n {dvdd}  4402n {dvdd} 4402.5n 0
+ 4452n 0 4452.5n {dvdd}  4552n {dvdd} 4552.5n 0  4602n 0 4602.5n {dvdd}  4652n {dvdd} 4652.5n 0  4702n 0 4702.5n {dvdd}  4752n {dvdd} 4752.5n 0
+ 4802n 0 4802.5n {dvdd}  4852n {dvdd} 4852.5n 0  4952n 0 4952.5n {dvdd}  5002n {dvdd} 5002.5n 0  5052n 0 5052.5n {dvdd}  5102n {dvdd} 5102.5n 0
+ 5152n 0 5152.5n {dvdd}  5202n {dvdd} 5202.5n 0  5252n 0 5252.5n {dvdd}  5352n {dvdd} 5352.5n 0  5402n 0 5402.5n {dvdd}  5452n {dvdd} 5452.5n 0
+ 5502n 0 5502.5n {dvdd}  5552n {dvdd} 5552.5n 0  5602n 0 5602.5n {dvdd}  5652n {dvdd} 5652.5n 0  5752n 0 5752.5n {dvdd}  5802n {dvdd} 5802.5n 0
+ 5852n 0 5852.5n {dvdd}  5902n {dvdd} 5902.5n 0  5952n 0 5952.5n {dvdd}  6002n {dvdd} 6002.5n 0  6052n 0 6052.5n {dvdd}  6152n {dvdd} 6152.5n 0
+ 6202n 0 6202.5n {dvdd}  6252n {dvdd} 6252.5n 0  6302n 0 6302.5n {dvdd}  6352n {dvdd} 6352.5n 0  6402n 0 6402.5n {dvdd}  6452n {dvdd} 6452.5n 0
+ 6552n 0 6552.5n {dvdd}  6602n {dvdd} 6602.5n 0  6652n 0 6652.5n {dvdd}  6702n {dvdd} 6702.5n 0  6752n 0 6752.5n {dvdd}  6802n {dvdd} 6802.5n 0
+ 6852n 0 6852.5n {dvdd}  6952n {dvdd} 6952.5n 0  7002n 0 7002.5n {dvdd}  7052n {dvdd} 7052.5n 0  7102n 0 7102.5n {dvdd}  7152n {dvdd} 7152.5n 0
+ 7202n 0 7202.5n {dvdd}  7252n {dvdd} 7252.5n 0  7352n 0 7352.5n {dvdd}  7402n {dvdd} 7402.5n 0  7452n 0 7452.5n {dvdd}  7502n {dvdd} 7502.5n 0
+ 7552n 0 7552.5n {dvdd}  7602n {dvdd} 7602.5n 0  7652n 0 7652.5n {dvdd}  7752n {dvdd} 7752.5n 0  7802n 0 7802.5n {dvdd}  7852n {dvdd} 7852.5n 0
+ 7902n 0 7902.5n {dvdd}  7952n {dvdd} 7952.5n 0  8002n 0 8002.5n {dvdd}  8052n {dvdd} 8052.5n 0  8152n 0 8152.5n {dvdd}  8202n {dvdd} 8202.5n 0
+ 8252n 0 8252.5n {dvdd}  8302n {dvdd} 8302.5n 0  8352n 0 8352.5n {dvdd}  8402n {dvdd} 8402.5n 0  8452n 0 8452.5n {dvdd}  8552n {dvdd} 8552.5n 0
+ 8602n 0 8602.5n {dvdd}  8652n {dvdd} 8652.5n 0  8702n 0 8702.5n {dvdd}  8752n {dvdd} 8752.5n 0  8802n 0 8802.5n {dvdd}  8852n {dvdd} 8852.5n 0
+ 8952n 0 8952.5n {dvdd}  9002n {dvdd} 9002.5n 0  9052n 0 9052.5n {dvdd}  9102n {dvdd} 9102.5n 0  9152n 0 9152.5n {dvdd}  9202n {dvdd} 9202.5n 0
+ 9252n 0 9252.5n {dvdd}  9352n {dvdd} 9352.5n 0  9402n 0 9402.5n {dvdd}  9452n {dvdd} 9452.5n 0  9502n 0 9502.5n {dvdd}  9552n {dvdd} 9552.5n 0
+ 9602n 0 9602.5n {dvdd}  9652n {dvdd} 9652.5n 0  9752n 0 9752.5n {dvdd}  9802n {dvdd} 9802.5n 0  9852n 0 9852.5n {dvdd}  9902n {dvdd} 9902.5n 0
+ 9952n 0 9952.5n {dvdd}  10002n {dvdd} 10002.5n 0  10052n 0 10052.5n {dvdd}  10152n {dvdd} 10152.5n 0  10202n 0 10202.5n {dvdd}  10252n {dvdd} 10252.5n 0
+ 10302n 0 10302.5n {dvdd}  10352n {dvdd} 10352.5n 0  10402n 0 10402.5n {dvdd}  10452n {dvdd} 10452.5n 0  10552n 0 10552.5n {dvdd}  10602n {dvdd} 10602.5n 0
+ 10652n 0 10652.5n {dvdd}  10702n {dvdd} 10702.5n 0  10752n 0 10752.5n {dvdd}  10802n {dvdd} 10802.5n 0  10852n 0 10852.5n {dvdd}  10952n {dvdd} 10952.5n 0
+ 11002n 0 11002.5n {dvdd}  11052n {dvdd} 11052.5n 0  11102n 0 11102.5n {dvdd}  11152n {dvdd} 11152.5n 0  11202n 0 11202.5n {dvdd}  11252n {dvdd} 11252.5n 0
+ 11352n 0 11352.5n {dvdd}  11402n {dvdd} 11402.5n 0  11452n 0 11452.5n {dvdd}  11502n {dvdd} 11502.5n 0  11552n 0 11552.5n {dvdd}  11602n {dvdd} 11602.5n 0
+ 11652n 0 11652.5n {dvdd}  11752n {dvdd} 11752.5n 0  11802n 0 11802.5n {dvdd}  11852n {dvdd} 11852.5n 0  11902n 0 11902.5n {dvdd}  11952n {dvdd} 11952.5n 0
+ 12002n 0 12002.5n {dvdd}  12052n {dvdd} 12052.5n 0  12152n 0 12152.5n {dvdd}  12202n {dvdd} 12202.5n 0  12252n 0 12252.5n {dvdd}  12302n {dvdd} 12302.5n 0
+ 12352n 0 12352.5n {dvdd}  12402n {dvdd} 12402.5n 0  12452n 0 12452.5n {dvdd}  12552n {dvdd} 12552.5n 0  12602n 0 12602.5n {dvdd}  12652n {dvdd} 12652.5n 0
+ 12702n 0 12702.5n {dvdd}  12752n {dvdd} 12752.5n 0  12802n 0 12802.5n {dvdd}  12852n {dvdd} 12852.5n 0
+ )

Vd4        d4_source   0     PWL(
+ 0 {dvdd}  102n {dvdd} 102.5n 0  202n 0 202.5n {dvdd}  302n {dvdd} 302.5n 0  402n 0 402.5n {dvdd}  552n {dvdd} 552.5n 0
+ 652n 0 652.5n {dvdd}  752n {dvdd} 752.5n 0  852n 0 852.5n {dvdd}  1002n {dvdd} 1002.5n 0  1102n 0 1102.5n {dvdd}  1202n {dvdd} 1202.5n 0
+ 1352n 0 1352.5n {dvdd}  1452n {dvdd} 1452.5n 0  1552n 0 1552.5n {dvdd}  1652n {dvdd} 1652.5n 0  1802n 0 1802.5n {dvdd}  1902n {dvdd} 1902.5n 0
+ 2002n 0 2002.5n {dvdd}  2152n {dvdd} 2152.5n 0  2252n 0 2252.5n {dvdd}  2352n {dvdd} 2352.5n 0  2452n 0 2452.5n {dvdd}  2602n {dvdd} 2602.5n 0
+ 2702n 0 2702.5n {dvdd}  2802n {dvdd} 2802.5n 0  2952n 0 2952.5n {dvdd}  3052n {dvdd} 3052.5n 0  3152n 0 3152.5n {dvdd}  3252n {dvdd} 3252.5n 0
+ 3402n 0 3402.5n {dvdd}  3502n {dvdd} 3502.5n 0  3602n 0 3602.5n {dvdd}  3752n {dvdd} 3752.5n 0  3852n 0 3852.5n {dvdd}  3952n {dvdd} 3952.5n 0
+ 4052n 0 4052.5n {dvdd}  4202n {dvdd} 4202.5n 0  4302n 0 4302.5n {dvdd}  4402n {dvdd} 4402.5n 0  4552n 0 4552.5n {dvdd}  4652n {dvdd} 4652.5n 0
+ 4752n 0 4752.5n {dvdd}  4852n {dvdd} 4852.5n 0  5002n 0 5002.5n {dvdd}  5102n {dvdd} 5102.5n 0  5202n 0 5202.5n {dvdd}  5352n {dvdd} 5352.5n 0
+ 5452n 0 5452.5n {dvdd}  5552n {dvdd} 5552.5n 0  5652n 0 5652.5n {dvdd}  5802n {dvdd} 5802.5n 0  5902n 0 5902.5n {dvdd}  6002n {dvdd} 6002.5n 0
+ 6152n 0 6152.5n {dvdd}  6252n {dvdd} 6252.5n 0  6352n 0 6352.5n {dvdd}  6452n {dvdd} 6452.5n 0  6602n 0 6602.5n {dvdd}  6702n {dvdd} 6702.5n 0
+ 6802n 0 6802.5n {dvdd}  6952n {dvdd} 6952.5n 0  7052n 0 7052.5n {dvdd}  7152n {dvdd} 7152.5n 0  7252n 0 7252.5n {dvdd}  7402n {dvdd} 7402.5n 0
+ 7502n 0 7502.5n {dvdd}  7602n {dvdd} 7602.5n 0  7752n 0 7752.5n {dvdd}  7852n {dvdd} 7852.5n 0  7952n 0 7952.5n {dvdd}  8052n {dvdd} 8052.5n 0
+ 8202n 0 8202.5n {dvdd}  8302n {dvdd} 8302.5n 0  8402n 0 8402.5n {dvdd}  8552n {dvdd} 8552.5n 0  8652n 0 8652.5n {dvdd}  8752n {dvdd} 8752.5n 0
+ 8852n 0 8852.5n {dvdd}  9002n {dvdd} 9002.5n 0  9102n 0 9102.5n {dvdd}  9202n {dvdd} 9202.5n 0  9352n 0 9352.5n {dvdd}  9452n {dvdd} 9452.5n 0
+ 9552n 0 9552.5n {dvdd}  9652n {dvdd} 9652.5n 0  9802n 0 9802.5n {dvdd}  9902n {dvdd} 9902.5n 0  10002n 0 10002.5n {dvdd}  10152n {dvdd} 10152.5n 0
+ 10252n 0 10252.5n {dvdd}  10352n {dvdd} 10352.5n 0  10452n 0 10452.5n {dvdd}  10602n {dvdd} 10602.5n 0  10702n 0 10702.5n {dvdd}  10802n {dvdd} 10802.5n 0
+ 10952n 0 10952.5n {dvdd}  11052n {dvdd} 11052.5n 0  11152n 0 11152.5n {dvdd}  11252n {dvdd} 11252.5n 0  11402n 0 11402.5n {dvdd}  11502n {dvdd} 11502.5n 0
+ 11602n 0 11602.5n {dvdd}  11752n {dvdd} 11752.5n 0  11852n 0 11852.5n {dvdd}  11952n {dvdd} 11952.5n 0  12052n 0 12052.5n {dvdd}  12202n {dvdd} 12202.5n 0
+ 12302n 0 12302.5n {dvdd}  12402n {dvdd} 12402.5n 0  12552n 0 12552.5n {dvdd}  12652n {dvdd} 12652.5n 0  12752n 0 12752.5n {dvdd}  12852n {dvdd} 12852.5n 0
+ )

Vd5        d5_source   0     PWL(
+ 0 {dvdd}  152n {dvdd} 152.5n 0  202n 0 202.5n {dvdd}  252n {dvdd} 252.5n 0  352n 0 352.5n {dvdd}  402n {dvdd} 402.5n 0
+ 452n 0 452.5n {dvdd}  502n {dvdd} 502.5n 0  602n 0 602.5n {dvdd}  652n {dvdd} 652.5n 0  702n 0 702.5n {dvdd}  802n {dvdd} 802.5n 0
+ 852n 0 852.5n {dvdd}  902n {dvdd} 902.5n 0  952n 0 952.5n {dvdd}  1052n {dvdd} 1052.5n 0  1102n 0 1102.5n {dvdd}  1152n {dvdd} 1152.5n 0
+ 1252n 0 1252.5n {dvdd}  1302n {dvdd} 1302.5n 0  1352n 0 1352.5n {dvdd}  1402n {dvdd} 1402.5n 0  1502n 0 1502.5n {dvdd}  1552n {dvdd} 1552.5n 0
+ 1602n 0 1602.5n {dvdd}  1702n {dvdd} 1702.5n 0  1752n 0 1752.5n {dvdd}  1802n {dvdd} 1802.5n 0  1852n 0 1852.5n {dvdd}  1952n {dvdd} 1952.5n 0
+ 2002n 0 2002.5n {dvdd}  2052n {dvdd} 2052.5n 0  2102n 0 2102.5n {dvdd}  2202n {dvdd} 2202.5n 0  2252n 0 2252.5n {dvdd}  2302n {dvdd} 2302.5n 0
+ 2402n 0 2402.5n {dvdd}  2452n {dvdd} 2452.5n 0  2502n 0 2502.5n {dvdd}  2552n {dvdd} 2552.5n 0  2652n 0 2652.5n {dvdd}  2702n {dvdd} 2702.5n 0
+ 2752n 0 2752.5n {dvdd}  2852n {dvdd} 2852.5n 0  2902n 0 2902.5n {dvdd}  2952n {dvdd} 2952.5n 0  3002n 0 3002.5n {dvdd}  3102n {dvdd} 3102.5n 0
+ 3152n 0 3152.5n {dvdd}  3202n {dvdd} 3202.5n 0  3302n 0 3302.5n {dvdd}  3352n {dvdd} 3352.5n 0  3402n 0 3402.5n {dvdd}  3452n {dvdd} 3452.5n 0
+ 3552n 0 3552.5n {dvdd}  3602n {dvdd} 3602.5n 0  3652n 0 3652.5n {dvdd}  3702n {dvdd} 3702.5n 0  3802n 0 3802.5n {dvdd}  3852n {dvdd} 3852.5n 0
+ 3902n 0 3902.5n {dvdd}  4002n {dvdd} 4002.5n 0  4052n 0 4052.5n {dvdd}  4102n {dvdd} 4102.5n 0  4152n 0 4152.5n {dvdd}  4252n {dvdd} 4252.5n 0
+ 4302n 0 4302.5n {dvdd}  4352n {dvdd} 4352.5n 0  4452n 0 4452.5n {dvdd}  4502n {dvdd} 4502.5n 0  4552n 0 4552.5n {dvdd}  4602n {dvdd} 4602.5n 0
+ 4702n 0 4702.5n {dvdd}  4752n {dvdd} 4752.5n 0  4802n 0 4802.5n {dvdd}  4902n {dvdd} 4902.5n 0  4952n 0 4952.5n {dvdd}  5002n {dvdd} 5002.5n 0
+ 5052n 0 5052.5n {dvdd}  5152n {dvdd} 5152.5n 0  5202n 0 5202.5n {dvdd}  5252n {dvdd} 5252.5n 0  5302n 0 5302.5n {dvdd}  5402n {dvdd} 5402.5n 0
+ 5452n 0 5452.5n {dvdd}  5502n {dvdd} 5502.5n 0  5602n 0 5602.5n {dvdd}  5652n {dvdd} 5652.5n 0  5702n 0 5702.5n {dvdd}  5752n {dvdd} 5752.5n 0
+ 5852n 0 5852.5n {dvdd}  5902n {dvdd} 5902.5n 0  5952n 0 5952.5n {dvdd}  6052n {dvdd} 6052.5n 0  6102n 0 6102.5n {dvdd}  6152n {dvdd} 6152.5n 0
+ 6202n 0 6202.5n {dvdd}  6302n {dvdd} 6302.5n 0  6352n 0 6352.5n {dvdd}  6402n {dvdd} 6402.5n 0  6502n 0 6502.5n {dvdd}  6552n {dvdd} 6552.5n 0
+ 6602n 0 6602.5n {dvdd}  6652n {dvdd} 6652.5n 0  6752n 0 6752.5n {dvdd}  6802n {dvdd} 6802.5n 0  6852n 0 6852.5n {dvdd}  6902n {dvdd} 6902.5n 0
+ 7002n 0 7002.5n {dvdd}  7052n {dvdd} 7052.5n 0  7102n 0 7102.5n {dvdd}  7202n {dvdd} 7202.5n 0  7252n 0 7252.5n {dvdd}  7302n {dvdd} 7302.5n 0
+ 7352n 0 7352.5n {dvdd}  7452n {dvdd} 7452.5n 0  7502n 0 7502.5n {dvdd}  7552n {dvdd} 7552.5n 0  7652n 0 7652.5n {dvdd}  7702n {dvdd} 7702.5n 0
+ 7752n 0 7752.5n {dvdd}  7802n {dvdd} 7802.5n 0  7902n 0 7902.5n {dvdd}  7952n {dvdd} 7952.5n 0  8002n 0 8002.5n {dvdd}  8102n {dvdd} 8102.5n 0
+ 8152n 0 8152.5n {dvdd}  8202n {dvdd} 8202.5n 0  8252n 0 8252.5n {dvdd}  8352n {dvdd} 8352.5n 0  8402n 0 8402.5n {dvdd}  8452n {dvdd} 8452.5n 0
+ 8502n 0 8502.5n {dvdd}  8602n {dvdd} 8602.5n 0  8652n 0 8652.5n {dvdd}  8702n {dvdd} 8702.5n 0  8802n 0 8802.5n {dvdd}  8852n {dvdd} 8852.5n 0
+ 8902n 0 8902.5n {dvdd}  8952n {dvdd} 8952.5n 0  9052n 0 9052.5n {dvdd}  9102n {dvdd} 9102.5n 0  9152n 0 9152.5n {dvdd}  9252n {dvdd} 9252.5n 0
+ 9302n 0 9302.5n {dvdd}  9352n {dvdd} 9352.5n 0  9402n 0 9402.5n {dvdd}  9502n {dvdd} 9502.5n 0  9552n 0 9552.5n {dvdd}  9602n {dvdd} 9602.5n 0
+ 9702n 0 9702.5n {dvdd}  9752n {dvdd} 9752.5n 0  9802n 0 9802.5n {dvdd}  9852n {dvdd} 9852.5n 0  9952n 0 9952.5n {dvdd}  10002n {dvdd} 10002.5n 0
+ 10052n 0 10052.5n {dvdd}  10102n {dvdd} 10102.5n 0  10202n 0 10202.5n {dvdd}  10252n {dvdd} 10252.5n 0  10302n 0 10302.5n {dvdd}  10402n {dvdd} 10402.5n 0
+ 10452n 0 10452.5n {dvdd}  10502n {dvdd} 10502.5n 0  10552n 0 10552.5n {dvdd}  10652n {dvdd} 10652.5n 0  10702n 0 10702.5n {dvdd}  10752n {dvdd} 10752.5n 0
+ 10852n 0 10852.5n {dvdd}  10902n {dvdd} 10902.5n 0  10952n 0 10952.5n {dvdd}  11002n {dvdd} 11002.5n 0  11102n 0 11102.5n {dvdd}  11152n {dvdd} 11152.5n 0
+ 11202n 0 11202.5n {dvdd}  11302n {dvdd} 11302.5n 0  11352n 0 11352.5n {dvdd}  11402n {dvdd} 11402.5n 0  11452n 0 11452.5n {dvdd}  11552n {dvdd} 11552.5n 0
+ 11602n 0 11602.5n {dvdd}  11652n {dvdd} 11652.5n 0  11702n 0 11702.5n {dvdd}  11802n {dvdd} 11802.5n 0  11852n 0 11852.5n {dvdd}  11902n {dvdd} 11902.5n 0
+ 12002n 0 12002.5n {dvdd}  12052n {dvdd} 12052.5n 0  12102n 0 12102.5n {dvdd}  12152n {dvdd} 12152.5n 0  12252n 0 12252.5n {dvdd}  12302n {dvdd} 12302.5n 0
+ 12352n 0 12352.5n {dvdd}  12452n {dvdd} 12452.5n 0  12502n 0 12502.5n {dvdd}  12552n {dvdd} 12552.5n 0  12602n 0 12602.5n {dvdd}  12702n {dvdd} 12702.5n 0
+ 12752n 0 12752.5n {dvdd}  12802n {dvdd} 12802.5n 0
+ )

Vd6        d6_source   0     PWL(
+ 0 {dvdd}  102n {dvdd} 102.5n 0  152n 0 152.5n {dvdd}  252n {dvdd} 252.5n 0  302n 0 302.5n {dvdd}  402n {dvdd} 402.5n 0
+ 502n 0 502.5n {dvdd}  552n {dvdd} 552.5n 0  652n 0 652.5n {dvdd}  752n {dvdd} 752.5n 0  802n 0 802.5n {dvdd}  902n {dvdd} 902.5n 0
+ 1002n 0 1002.5n {dvdd}  1052n {dvdd} 1052.5n 0  1152n 0 1152.5n {dvdd}  1202n {dvdd} 1202.5n 0  1302n 0 1302.5n {dvdd}  1402n {dvdd} 1402.5n 0
+ 1452n 0 1452.5n {dvdd}  1552n {dvdd} 1552.5n 0  1652n 0 1652.5n {dvdd}  1702n {dvdd} 1702.5n 0  1802n 0 1802.5n {dvdd}  1902n {dvdd} 1902.5n 0
+ 1952n 0 1952.5n {dvdd}  2052n {dvdd} 2052.5n 0  2152n 0 2152.5n {dvdd}  2202n {dvdd} 2202.5n 0  2302n 0 2302.5n {dvdd}  2352n {dvdd} 2352.5n 0
+ 2452n 0 2452.5n {dvdd}  2552n {dvdd} 2552.5n 0  2602n 0 2602.5n {dvdd}  2702n {dvdd} 2702.5n 0  2802n 0 2802.5n {dvdd}  2852n {dvdd} 2852.5n 0
+ 2952n 0 2952.5n {dvdd}  3052n {dvdd} 3052.5n 0  3102n 0 3102.5n {dvdd}  3202n {dvdd} 3202.5n 0  3252n 0 3252.5n {dvdd}  3352n {dvdd} 3352.5n 0
+ 3452n 0 3452.5n {dvdd}  3502n {dvdd} 3502.5n 0  3602n 0 3602.5n {dvdd}  3702n {dvdd} 3702.5n 0  3752n 0 3752.5n {dvdd}  3852n {dvdd} 3852.5n 0
+ 3952n 0 3952.5n {dvdd}  4002n {dvdd} 4002.5n 0  4102n 0 4102.5n {dvdd}  4202n {dvdd} 4202.5n 0  4252n 0 4252.5n {dvdd}  4352n {dvdd} 4352.5n 0
+ 4402n 0 4402.5n {dvdd}  4502n {dvdd} 4502.5n 0  4602n 0 4602.5n {dvdd}  4652n {dvdd} 4652.5n 0  4752n 0 4752.5n {dvdd}  4852n {dvdd} 4852.5n 0
+ 4902n 0 4902.5n {dvdd}  5002n {dvdd} 5002.5n 0  5102n 0 5102.5n {dvdd}  5152n {dvdd} 5152.5n 0  5252n 0 5252.5n {dvdd}  5352n {dvdd} 5352.5n 0
+ 5402n 0 5402.5n {dvdd}  5502n {dvdd} 5502.5n 0  5552n 0 5552.5n {dvdd}  5652n {dvdd} 5652.5n 0  5752n 0 5752.5n {dvdd}  5802n {dvdd} 5802.5n 0
+ 5902n 0 5902.5n {dvdd}  6002n {dvdd} 6002.5n 0  6052n 0 6052.5n {dvdd}  6152n {dvdd} 6152.5n 0  6252n 0 6252.5n {dvdd}  6302n {dvdd} 6302.5n 0
+ 6402n 0 6402.5n {dvdd}  6452n {dvdd} 6452.5n 0  6552n 0 6552.5n {dvdd}  6652n {dvdd} 6652.5n 0  6702n 0 6702.5n {dvdd}  6802n {dvdd} 6802.5n 0
+ 6902n 0 6902.5n {dvdd}  6952n {dvdd} 6952.5n 0  7052n 0 7052.5n {dvdd}  7152n {dvdd} 7152.5n 0  7202n 0 7202.5n {dvdd}  7302n {dvdd} 7302.5n 0
+ 7402n 0 7402.5n {dvdd}  7452n {dvdd} 7452.5n 0  7552n 0 7552.5n {dvdd}  7602n {dvdd} 7602.5n 0  7702n 0 7702.5n {dvdd}  7802n {dvdd} 7802.5n 0
+ 7852n 0 7852.5n {dvdd}  7952n {dvdd} 7952.5n 0  8052n 0 8052.5n {dvdd}  8102n {dvdd} 8102.5n 0  8202n 0 8202.5n {dvdd}  8302n {dvdd} 8302.5n 0
+ 8352n 0 8352.5n {dvdd}  8452n {dvdd} 8452.5n 0  8552n 0 8552.5n {dvdd}  8602n {dvdd} 8602.5n 0  8702n 0 8702.5n {dvdd}  8752n {dvdd} 8752.5n 0
+ 8852n 0 8852.5n {dvdd}  8952n {dvdd} 8952.5n 0  9002n 0 9002.5n {dvdd}  9102n {dvdd} 9102.5n 0  9202n 0 9202.5n {dvdd}  9252n {dvdd} 9252.5n 0
+ 9352n 0 9352.5n {dvdd}  9452n {dvdd} 9452.5n 0  9502n 0 9502.5n {dvdd}  9602n {dvdd} 9602.5n 0  9652n 0 9652.5n {dvdd}  9752n {dvdd} 9752.5n 0
+ 9852n 0 9852.5n {dvdd}  9902n {dvdd} 9902.5n 0  10002n 0 10002.5n {dvdd}  10102n {dvdd} 10102.5n 0  10152n 0 10152.5n {dvdd}  10252n {dvdd} 10252.5n 0
+ 10352n 0 10352.5n {dvdd}  10402n {dvdd} 10402.5n 0  10502n 0 10502.5n {dvdd}  10602n {dvdd} 10602.5n 0  10652n 0 10652.5n {dvdd}  10752n {dvdd} 10752.5n 0
+ 10802n 0 10802.5n {dvdd}  10902n {dvdd} 10902.5n 0  11002n 0 11002.5n {dvdd}  11052n {dvdd} 11052.5n 0  11152n 0 11152.5n {dvdd}  11252n {dvdd} 11252.5n 0
+ 11302n 0 11302.5n {dvdd}  11402n {dvdd} 11402.5n 0  11502n 0 11502.5n {dvdd}  11552n {dvdd} 11552.5n 0  11652n 0 11652.5n {dvdd}  11752n {dvdd} 11752.5n 0
+ 11802n 0 11802.5n {dvdd}  11902n {dvdd} 11902.5n 0  11952n 0 11952.5n {dvdd}  12052n {dvdd} 12052.5n 0  12152n 0 12152.5n {dvdd}  12202n {dvdd} 12202.5n 0
+ 12302n 0 12302.5n {dvdd}  12402n {dvdd} 12402.5n 0  12452n 0 12452.5n {dvdd}  12552n {dvdd} 12552.5n 0  12652n 0 12652.5n {dvdd}  12702n {dvdd} 12702.5n 0
+ 12802n 0 12802.5n {dvdd}  12852n {dvdd} 12852.5n 0
+ )

Vd7        d7_source   0     PWL(
+ 0 {dvdd}  152n {dvdd} 152.5n 0  202n 0 202.5n {dvdd}  302n {dvdd} 302.5n 0  352n 0 352.5n {dvdd}  452n {dvdd} 452.5n 0
+ 502n 0 502.5n {dvdd}  602n {dvdd} 602.5n 0  652n 0 652.5n {dvdd}  702n {dvdd} 702.5n 0  802n 0 802.5n {dvdd}  852n {dvdd} 852.5n 0
+ 952n 0 952.5n {dvdd}  1002n {dvdd} 1002.5n 0  1102n 0 1102.5n {dvdd}  1152n {dvdd} 1152.5n 0  1252n 0 1252.5n {dvdd}  1302n {dvdd} 1302.5n 0
+ 1352n 0 1352.5n {dvdd}  1452n {dvdd} 1452.5n 0  1502n 0 1502.5n {dvdd}  1602n {dvdd} 1602.5n 0  1652n 0 1652.5n {dvdd}  1752n {dvdd} 1752.5n 0
+ 1802n 0 1802.5n {dvdd}  1852n {dvdd} 1852.5n 0  1952n 0 1952.5n {dvdd}  2002n {dvdd} 2002.5n 0  2102n 0 2102.5n {dvdd}  2152n {dvdd} 2152.5n 0
+ 2252n 0 2252.5n {dvdd}  2302n {dvdd} 2302.5n 0  2402n 0 2402.5n {dvdd}  2452n {dvdd} 2452.5n 0  2502n 0 2502.5n {dvdd}  2602n {dvdd} 2602.5n 0
+ 2652n 0 2652.5n {dvdd}  2752n {dvdd} 2752.5n 0  2802n 0 2802.5n {dvdd}  2902n {dvdd} 2902.5n 0  2952n 0 2952.5n {dvdd}  3002n {dvdd} 3002.5n 0
+ 3102n 0 3102.5n {dvdd}  3152n {dvdd} 3152.5n 0  3252n 0 3252.5n {dvdd}  3302n {dvdd} 3302.5n 0  3402n 0 3402.5n {dvdd}  3452n {dvdd} 3452.5n 0
+ 3552n 0 3552.5n {dvdd}  3602n {dvdd} 3602.5n 0  3652n 0 3652.5n {dvdd}  3752n {dvdd} 3752.5n 0  3802n 0 3802.5n {dvdd}  3902n {dvdd} 3902.5n 0
+ 3952n 0 3952.5n {dvdd}  4052n {dvdd} 4052.5n 0  4102n 0 4102.5n {dvdd}  4152n {dvdd} 4152.5n 0  4252n 0 4252.5n {dvdd}  4302n {dvdd} 4302.5n 0
+ 4402n 0 4402.5n {dvdd}  4452n {dvdd} 4452.5n 0  4552n 0 4552.5n {dvdd}  4602n {dvdd} 4602.5n 0  4702n 0 4702.5n {dvdd}  4752n {dvdd} 4752.5n 0
+ 4802n 0 4802.5n {dvdd}  4902n {dvdd} 4902.5n 0  4952n 0 4952.5n {dvdd}  5052n {dvdd} 5052.5n 0  5102n 0 5102.5n {dvdd}  5202n {dvdd} 5202.5n 0
+ 5252n 0 5252.5n {dvdd}  5302n {dvdd} 5302.5n 0  5402n 0 5402.5n {dvdd}  5452n {dvdd} 5452.5n 0  5552n 0 5552.5n {dvdd}  5602n {dvdd} 5602.5n 0
+ 5702n 0 5702.5n {dvdd}  5752n {dvdd} 5752.5n 0  5852n 0 5852.5n {dvdd}  5902n {dvdd} 5902.5n 0  5952n 0 5952.5n {dvdd}  6052n {dvdd} 6052.5n 0
+ 6102n 0 6102.5n {dvdd}  6202n {dvdd} 6202.5n 0  6252n 0 6252.5n {dvdd}  6352n {dvdd} 6352.5n 0  6402n 0 6402.5n {dvdd}  6502n {dvdd} 6502.5n 0
+ 6552n 0 6552.5n {dvdd}  6602n {dvdd} 6602.5n 0  6702n 0 6702.5n {dvdd}  6752n {dvdd} 6752.5n 0  6852n 0 6852.5n {dvdd}  6902n {dvdd} 6902.5n 0
+ 7002n 0 7002.5n {dvdd}  7052n {dvdd} 7052.5n 0  7102n 0 7102.5n {dvdd}  7202n {dvdd} 7202.5n 0  7252n 0 7252.5n {dvdd}  7352n {dvdd} 7352.5n 0
+ 7402n 0 7402.5n {dvdd}  7502n {dvdd} 7502.5n 0  7552n 0 7552.5n {dvdd}  7652n {dvdd} 7652.5n 0  7702n 0 7702.5n {dvdd}  7752n {dvdd} 7752.5n 0
+ 7852n 0 7852.5n {dvdd}  7902n {dvdd} 7902.5n 0  8002n 0 8002.5n {dvdd}  8052n {dvdd} 8052.5n 0  8152n 0 8152.5n {dvdd}  8202n {dvdd} 8202.5n 0
+ 8252n 0 8252.5n {dvdd}  8352n {dvdd} 8352.5n 0  8402n 0 8402.5n {dvdd}  8502n {dvdd} 8502.5n 0  8552n 0 8552.5n {dvdd}  8652n {dvdd} 8652.5n 0
+ 8702n 0 8702.5n {dvdd}  8802n {dvdd} 8802.5n 0  8852n 0 8852.5n {dvdd}  8902n {dvdd} 8902.5n 0  9002n 0 9002.5n {dvdd}  9052n {dvdd} 9052.5n 0
+ 9152n 0 9152.5n {dvdd}  9202n {dvdd} 9202.5n 0  9302n 0 9302.5n {dvdd}  9352n {dvdd} 9352.5n 0  9402n 0 9402.5n {dvdd}  9502n {dvdd} 9502.5n 0
+ 9552n 0 9552.5n {dvdd}  9652n {dvdd} 9652.5n 0  9702n 0 9702.5n {dvdd}  9802n {dvdd} 9802.5n 0  9852n 0 9852.5n {dvdd}  9952n {dvdd} 9952.5n 0
+ 10002n 0 10002.5n {dvdd}  10052n {dvdd} 10052.5n 0  10152n 0 10152.5n {dvdd}  10202n {dvdd} 10202.5n 0  10302n 0 10302.5n {dvdd}  10352n {dvdd} 10352.5n 0
+ 10452n 0 10452.5n {dvdd}  10502n {dvdd} 10502.5n 0  10552n 0 10552.5n {dvdd}  10652n {dvdd} 10652.5n 0  10702n 0 10702.5n {dvdd}  10802n {dvdd} 10802.5n 0
+ 10852n 0 10852.5n {dvdd}  10952n {dvdd} 10952.5n 0  11002n 0 11002.5n {dvdd}  11102n {dvdd} 11102.5n 0  11152n 0 11152.5n {dvdd}  11202n {dvdd} 11202.5n 0
+ 11302n 0 11302.5n {dvdd}  11352n {dvdd} 11352.5n 0  11452n 0 11452.5n {dvdd}  11502n {dvdd} 11502.5n 0  11602n 0 11602.5n {dvdd}  11652n {dvdd} 11652.5n 0
+ 11702n 0 11702.5n {dvdd}  11802n {dvdd} 11802.5n 0  11852n 0 11852.5n {dvdd}  11952n {dvdd} 11952.5n 0  12002n 0 12002.5n {dvdd}  12102n {dvdd} 12102.5n 0
+ 12152n 0 12152.5n {dvdd}  12252n {dvdd} 12252.5n 0  12302n 0 12302.5n {dvdd}  12352n {dvdd} 12352.5n 0  12452n 0 12452.5n {dvdd}  12502n {dvdd} 12502.5n 0
+ 12602n 0 12602.5n {dvdd}  12652n {dvdd} 12652.5n 0  12752n 0 12752.5n {dvdd}  12802n {dvdd} 12802.5n 0
+ )

Rd0        d0_source   d0    50
Rd1        d1_source   d1    50
Rd2        d2_source   d2    50
Rd3        d3_source   d3    50
Rd4        d4_source   d4    50
Rd5        d5_source   d5    50
Rd6        d6_source   d6    50
Rd7        d7_source   d7    50

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* column lines, string switch gates and wire
Ccol0      col0         0     150f
Ccol1      col1         0     150f
Ccol2      col2         0     150f
Ccol3      col3         0     150f
Ccol4      col4         0     150f
Ccol5      col5         0     150f
Ccol6      col6         0     150f
Ccol7      col7         0     150f
Ccol8      col8         0     150f
Ccol9      col9         0     150f
Ccol10     col10        0     150f
Ccol11     col11        0     150f
Ccol12     col12        0     150f
Ccol13     col13        0     150f
Ccol14     col14        0     150f
Ccol15     col15        0     150f
Ccolb0     colb0        0     60f
Ccolb1     colb1        0     60f
Ccolb2     colb2        0     60f
Ccolb3     colb3        0     60f
Ccolb4     colb4        0     60f
Ccolb5     colb5        0     60f
Ccolb6     colb6        0     60f
Ccolb7     colb7        0     60f
Ccolb8     colb8        0     60f
Ccolb9     colb9        0     60f
Ccolb10    colb10       0     60f
Ccolb11    colb11       0     60f
Ccolb12    colb12       0     60f
Ccolb13    colb13       0     60f
Ccolb14    colb14       0     60f
Ccolb15    colb15       0     60f

* row lines, side string switch gates and wire
Crow0      row0         0     40f
Crow1      row1         0     40f
Crow2      row2         0     40f
Crow3      row3         0     40f
Crow4      row4         0     40f
Crow5      row5         0     40f
Crow6      row6         0     40f
Crow7      row7         0     40f
Crow8      row8         0     40f
Crow9      row9         0     40f
Crow10     row10        0     40f
Crow11     row11        0     40f
Crow12     row12        0     40f
Crow13     row13        0     40f
Crow14     row14        0     40f
Crow15     row15        0     40f
Crowb0     rowb0        0     40f
Crowb1     rowb1        0     40f
Crowb2     rowb2        0     40f
Crowb3     rowb3        0     40f
Crowb4     rowb4        0     40f
Crowb5     rowb5        0     40f
Crowb6     rowb6        0     40f
Crowb7     rowb7        0     40f
Crowb8     rowb8        0     40f
Crowb9     rowb9        0     40f
Crowb10    rowb10       0     40f
Crowb11    rowb11       0     40f
Crowb12    rowb12       0     40f
Crowb13    rowb13       0     40f
Crowb14    rowb14       0     40f
Crowb15    rowb15       0     40f

* strobe lines, 256 cell gates on 4 mm of wire in four sections
Rstb1      stb          stb1  100
Cstb1      stb1         0     180f
Rstb2      stb1         stb2  100
Cstb2      stb2         0     180f
Rstb3      stb2         stb3  100
Cstb3      stb3         0     180f
Rstb4      stb3         stb_far 100
Cstb4      stb_far      0     180f

Rstbb1     stbb         stbb1 100
Cstbb1     stbb1        0     180f
Rstbb2     stbb1        stbb2 100
Cstbb2     stbb2        0     180f
Rstbb3     stbb2        stbb3 100
Cstbb3     stbb3        0     180f
Rstbb4     stbb3        stbb_far 100
Cstbb4     stbb_far     0     180f

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.save v(dvdd) i(Vdvdd) v(clk) v(rst_n) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.save v(col0) v(col1) v(col2) v(col3) v(col4) v(col5) v(col6) v(col7) v(col8) v(col9) v(col10) v(col11) v(col12) v(col13) v(col14) v(col15)
.save v(row0) v(row1) v(row2) v(row3) v(row4) v(row5) v(row6) v(row7) v(row8) v(row9) v(row10) v(row11) v(row12) v(row13) v(row14) v(row15)
.save v(stb_far) v(stbb_far) v(Xfe.latch) v(Xfe.latch_n)

.tran 1n 12950n

.control
run

* strobe ordering and phases, every cycle after reset
let half     = 0.5 * mean(v(dvdd))
let lead     = 1
let lag      = 1
let gap      = 1
let latency  = 0
let period   = 2
while period < 258
  let rise_from = 50e-9 * period + 20e-9
  let fall_from = 50e-9 * period - 40e-9

  meas tran lead_now trig v(stbb_far) val=$&half fall=1 td=$&rise_from targ v(stb_far) val=$&half rise=1 td=$&rise_from > /dev/null
  meas tran lag_now trig v(stb_far) val=$&half fall=1 td=$&fall_from targ v(stbb_far) val=$&half rise=1 td=$&fall_from > /dev/null
  meas tran latency_now trig v(clk) val=$&half rise=1 td=$&rise_from targ v(stb_far) val=$&half rise=1 td=$&rise_from > /dev/null

  meas tran latch_close when v(Xfe.latch)=$&half fall=1 td=$&rise_from > /dev/null
  meas tran latch_n_close when v(Xfe.latch_n)=$&half rise=1 td=$&rise_from > /dev/null
  meas tran strobe_on when v(stbb_far)=$&half fall=1 td=$&rise_from > /dev/null
  meas tran strobe_off when v(stbb_far)=$&half rise=1 td=$&fall_from > /dev/null
  meas tran latch_open when v(Xfe.latch)=$&half rise=1 td=$&fall_from > /dev/null
  meas tran latch_n_open when v(Xfe.latch_n)=$&half fall=1 td=$&fall_from > /dev/null

  let closed = latch_close
  if latch_n_close > closed
    let closed = latch_n_close
  end
  let opened = latch_open
  if latch_n_open < opened
    let opened = latch_n_open
  end

  if lead_now < lead
    let lead = lead_now
  end
  if lag_now < lag
    let lag = lag_now
  end
  if strobe_on - closed < gap
    let gap = strobe_on - closed
  end
  if opened - strobe_off < gap
    let gap = opened - strobe_off
  end
  if latency_now > latency
    let latency = latency_now
  end
  let period = period + 1
end

meas tran supply_current avg i(Vdvdd) from=150n to=12950n > /dev/null

let stb_lead_on_ns = lead * 1e9
let stb_lag_off_ns = lag * 1e9
let nonoverlap_ns  = gap * 1e9
let clk_to_stb_ns  = latency * 1e9
let power_mw       = -supply_current * mean(v(dvdd)) * 1e3
echo "stb_lead_on_ns = $&stb_lead_on_ns"
echo "stb_lag_off_ns = $&stb_lag_off_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "clk_to_stb_ns = $&clk_to_stb_ns"
echo "power_mw = $&power_mw"

* waveforms for the one-hot count
set wr_singlescale
set wr_vecnames
let clk   = v(clk)
let rst_n = v(rst_n)
let d0    = v(d0)
let d1    = v(d1)
let d2    = v(d2)
let d3    = v(d3)
let d4    = v(d4)
let d5    = v(d5)
let d6    = v(d6)
let d7    = v(d7)
let col0  = v(col0)
let col1  = v(col1)
let col2  = v(col2)
let col3  = v(col3)
let col4  = v(col4)
let col5  = v(col5)
let col6  = v(col6)
let col7  = v(col7)
let col8  = v(col8)
let col9  = v(col9)
let col10 = v(col10)
let col11 = v(col11)
let col12 = v(col12)
let col13 = v(col13)
let col14 = v(col14)
let col15 = v(col15)
let row0  = v(row0)
let row1  = v(row1)
let row2  = v(row2)
let row3  = v(row3)
let row4  = v(row4)
let row5  = v(row5)
let row6  = v(row6)
let row7  = v(row7)
let row8  = v(row8)
let row9  = v(row9)
let row10 = v(row10)
let row11 = v(row11)
let row12 = v(row12)
let row13 = v(row13)
let row14 = v(row14)
let row15 = v(row15)
wrdata frontend.txt clk rst_n d0 d1 d2 d3 d4 d5 d6 d7 col0 col1 col2 col3 col4 col5 col6 col7 col8 col9 col10 col11 col12 col13 col14 col15 row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
.endc

.end
