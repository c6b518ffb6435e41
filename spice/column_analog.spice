* leopix column: 16 pixels without their logic on the column's rails, with the bias master at the foot
.include ../spice/pixel_analog.spice

* Rails: each of VDDA, VSSA, VDDD and VSSD runs up the column on metal5, 2 um wide, one 130 um segment a pixel,
* with the foot at pixel 1's end. At the kit's typical 29 mOhm/sq a segment is 65 squares, 1.885 Ohm. The wire's
* own capacitance to the substrate (6.32 aF/um2 and 38.85 aF/um of edge) is about 12 fF a segment, to VSSA.
* Each bias line runs on metal2, 0.3 um wide (17.5 aF/um2 and 37.76 aF/um of edge, about 10.5 fF a pitch),
* lumped at its pixel; at 1 uA its resistance drops nothing that matters, so it is left out.
* Values from the kit's Magic technology file, typical extraction style.
.param rail_segment=1.885 rail_cap=12f bias_line_cap=10.5f

.subckt column_analog VDDA VSSA VDDD VSSD IREF VREF VTH VCALH VCALL CODE4 CODE3 CODE2 CODE1 CODE0
+ IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9 IN10 IN11 IN12 IN13 IN14 IN15 IN16
+ HIT1 HIT2 HIT3 HIT4 HIT5 HIT6 HIT7 HIT8 HIT9 HIT10 HIT11 HIT12 HIT13 HIT14 HIT15 HIT16

* rails, pixel k taps node NAMEk
Rvdda1 VDDA VDDA1 {rail_segment}
Rvdda2 VDDA1 VDDA2 {rail_segment}
Rvdda3 VDDA2 VDDA3 {rail_segment}
Rvdda4 VDDA3 VDDA4 {rail_segment}
Rvdda5 VDDA4 VDDA5 {rail_segment}
Rvdda6 VDDA5 VDDA6 {rail_segment}
Rvdda7 VDDA6 VDDA7 {rail_segment}
Rvdda8 VDDA7 VDDA8 {rail_segment}
Rvdda9 VDDA8 VDDA9 {rail_segment}
Rvdda10 VDDA9 VDDA10 {rail_segment}
Rvdda11 VDDA10 VDDA11 {rail_segment}
Rvdda12 VDDA11 VDDA12 {rail_segment}
Rvdda13 VDDA12 VDDA13 {rail_segment}
Rvdda14 VDDA13 VDDA14 {rail_segment}
Rvdda15 VDDA14 VDDA15 {rail_segment}
Rvdda16 VDDA15 VDDA16 {rail_segment}
Rvssa1 VSSA VSSA1 {rail_segment}
Rvssa2 VSSA1 VSSA2 {rail_segment}
Rvssa3 VSSA2 VSSA3 {rail_segment}
Rvssa4 VSSA3 VSSA4 {rail_segment}
Rvssa5 VSSA4 VSSA5 {rail_segment}
Rvssa6 VSSA5 VSSA6 {rail_segment}
Rvssa7 VSSA6 VSSA7 {rail_segment}
Rvssa8 VSSA7 VSSA8 {rail_segment}
Rvssa9 VSSA8 VSSA9 {rail_segment}
Rvssa10 VSSA9 VSSA10 {rail_segment}
Rvssa11 VSSA10 VSSA11 {rail_segment}
Rvssa12 VSSA11 VSSA12 {rail_segment}
Rvssa13 VSSA12 VSSA13 {rail_segment}
Rvssa14 VSSA13 VSSA14 {rail_segment}
Rvssa15 VSSA14 VSSA15 {rail_segment}
Rvssa16 VSSA15 VSSA16 {rail_segment}
Rvddd1 VDDD VDDD1 {rail_segment}
Rvddd2 VDDD1 VDDD2 {rail_segment}
Rvddd3 VDDD2 VDDD3 {rail_segment}
Rvddd4 VDDD3 VDDD4 {rail_segment}
Rvddd5 VDDD4 VDDD5 {rail_segment}
Rvddd6 VDDD5 VDDD6 {rail_segment}
Rvddd7 VDDD6 VDDD7 {rail_segment}
Rvddd8 VDDD7 VDDD8 {rail_segment}
Rvddd9 VDDD8 VDDD9 {rail_segment}
Rvddd10 VDDD9 VDDD10 {rail_segment}
Rvddd11 VDDD10 VDDD11 {rail_segment}
Rvddd12 VDDD11 VDDD12 {rail_segment}
Rvddd13 VDDD12 VDDD13 {rail_segment}
Rvddd14 VDDD13 VDDD14 {rail_segment}
Rvddd15 VDDD14 VDDD15 {rail_segment}
Rvddd16 VDDD15 VDDD16 {rail_segment}
Rvssd1 VSSD VSSD1 {rail_segment}
Rvssd2 VSSD1 VSSD2 {rail_segment}
Rvssd3 VSSD2 VSSD3 {rail_segment}
Rvssd4 VSSD3 VSSD4 {rail_segment}
Rvssd5 VSSD4 VSSD5 {rail_segment}
Rvssd6 VSSD5 VSSD6 {rail_segment}
Rvssd7 VSSD6 VSSD7 {rail_segment}
Rvssd8 VSSD7 VSSD8 {rail_segment}
Rvssd9 VSSD8 VSSD9 {rail_segment}
Rvssd10 VSSD9 VSSD10 {rail_segment}
Rvssd11 VSSD10 VSSD11 {rail_segment}
Rvssd12 VSSD11 VSSD12 {rail_segment}
Rvssd13 VSSD12 VSSD13 {rail_segment}
Rvssd14 VSSD13 VSSD14 {rail_segment}
Rvssd15 VSSD14 VSSD15 {rail_segment}
Rvssd16 VSSD15 VSSD16 {rail_segment}
Cvdda1 VDDA1 VSSA1 {rail_cap}
Cvdda2 VDDA2 VSSA2 {rail_cap}
Cvdda3 VDDA3 VSSA3 {rail_cap}
Cvdda4 VDDA4 VSSA4 {rail_cap}
Cvdda5 VDDA5 VSSA5 {rail_cap}
Cvdda6 VDDA6 VSSA6 {rail_cap}
Cvdda7 VDDA7 VSSA7 {rail_cap}
Cvdda8 VDDA8 VSSA8 {rail_cap}
Cvdda9 VDDA9 VSSA9 {rail_cap}
Cvdda10 VDDA10 VSSA10 {rail_cap}
Cvdda11 VDDA11 VSSA11 {rail_cap}
Cvdda12 VDDA12 VSSA12 {rail_cap}
Cvdda13 VDDA13 VSSA13 {rail_cap}
Cvdda14 VDDA14 VSSA14 {rail_cap}
Cvdda15 VDDA15 VSSA15 {rail_cap}
Cvdda16 VDDA16 VSSA16 {rail_cap}
Cvddd1 VDDD1 VSSA1 {rail_cap}
Cvddd2 VDDD2 VSSA2 {rail_cap}
Cvddd3 VDDD3 VSSA3 {rail_cap}
Cvddd4 VDDD4 VSSA4 {rail_cap}
Cvddd5 VDDD5 VSSA5 {rail_cap}
Cvddd6 VDDD6 VSSA6 {rail_cap}
Cvddd7 VDDD7 VSSA7 {rail_cap}
Cvddd8 VDDD8 VSSA8 {rail_cap}
Cvddd9 VDDD9 VSSA9 {rail_cap}
Cvddd10 VDDD10 VSSA10 {rail_cap}
Cvddd11 VDDD11 VSSA11 {rail_cap}
Cvddd12 VDDD12 VSSA12 {rail_cap}
Cvddd13 VDDD13 VSSA13 {rail_cap}
Cvddd14 VDDD14 VSSA14 {rail_cap}
Cvddd15 VDDD15 VSSA15 {rail_cap}
Cvddd16 VDDD16 VSSA16 {rail_cap}
Cvssd1 VSSD1 VSSA1 {rail_cap}
Cvssd2 VSSD2 VSSA2 {rail_cap}
Cvssd3 VSSD3 VSSA3 {rail_cap}
Cvssd4 VSSD4 VSSA4 {rail_cap}
Cvssd5 VSSD5 VSSA5 {rail_cap}
Cvssd6 VSSD6 VSSA6 {rail_cap}
Cvssd7 VSSD7 VSSA7 {rail_cap}
Cvssd8 VSSD8 VSSA8 {rail_cap}
Cvssd9 VSSD9 VSSA9 {rail_cap}
Cvssd10 VSSD10 VSSA10 {rail_cap}
Cvssd11 VSSD11 VSSA11 {rail_cap}
Cvssd12 VSSD12 VSSA12 {rail_cap}
Cvssd13 VSSD13 VSSA13 {rail_cap}
Cvssd14 VSSD14 VSSA14 {rail_cap}
Cvssd15 VSSD15 VSSA15 {rail_cap}
Cvssd16 VSSD16 VSSA16 {rail_cap}

* pixels; the logic pins of the analog pixel reach nothing and sit on VSSD
xpixel1 VDDA1 VSSA1 VDDD1 VSSD1 IN1 IREF1 VREF VTH VCALH VCALL VSSD1 VSSD1 VSSD1 VSSD1
+ VSSD1 VSSD1 VSSD1 VSSD1 VSSD1 VSSD1 HIT1 DONE1 CODE4 CODE3 CODE2 CODE1 CODE0 pixel
xpixel2 VDDA2 VSSA2 VDDD2 VSSD2 IN2 IREF2 VREF VTH VCALH VCALL VSSD2 VSSD2 VSSD2 VSSD2
+ VSSD2 VSSD2 VSSD2 VSSD2 VSSD2 VSSD2 HIT2 DONE2 CODE4 CODE3 CODE2 CODE1 CODE0 pixel
xpixel3 VDDA3 VSSA3 VDDD3 VSSD3 IN3 IREF3 VREF VTH VCALH VCALL VSSD3 VSSD3 VSSD3 VSSD3
+ VSSD3 VSSD3 VSSD3 VSSD3 VSSD3 VSSD3 HIT3 DONE3 CODE4 CODE3 CODE2 CODE1 CODE0 pixel
xpixel4 VDDA4 VSSA4 VDDD4 VSSD4 IN4 IREF4 VREF VTH VCALH VCALL VSSD4 VSSD4 VSSD4 VSSD4
+ VSSD4 VSSD4 VSSD4 VSSD4 VSSD4 VSSD4 HIT4 DONE4 CODE4 CODE3 CODE2 CODE1 CODE0 pixel
xpixel5 VDDA5 VSSA5 VDDD5 VSSD5 IN5 IREF5 VREF VTH VCALH VCALL VSSD5 VSSD5 VSSD5 VSSD5
+ VSSD5 VSSD5 VSSD5 VSSD5 VSSD5 VSSD5 HIT5 DONE5 CODE4 CODE3 CODE2 CODE1 CODE0 pixel
xpixel6 VDDA6 VSSA6 VDDD6 VSSD6 IN6 IREF6 VREF VTH VCALH VCALL VSSD6 VSSD6 VSSD6 VSSD6
+ VSSD6 VSSD6 VSSD6 VSSD6 VSSD6 VSSD6 HIT6 DONE6 CODE4 CODE3 CODE2 CODE1 CODE0 pixel
xpixel7 VDDA7 VSSA7 VDDD7 VSSD7 IN7 IREF7 VREF VTH VCALH VCALL VSSD7 VSSD7 VSSD7 VSSD7
+ VSSD7 VSSD7 VSSD7 VSSD7 VSSD7 VSSD7 HIT7 DONE7 CODE4 CODE3 CODE2 CODE1 CODE0 pixel
xpixel8 VDDA8 VSSA8 VDDD8 VSSD8 IN8 IREF8 VREF VTH VCALH VCALL VSSD8 VSSD8 VSSD8 VSSD8
+ VSSD8 VSSD8 VSSD8 VSSD8 VSSD8 VSSD8 HIT8 DONE8 CODE4 CODE3 CODE2 CODE1 CODE0 pixel
xpixel9 VDDA9 VSSA9 VDDD9 VSSD9 IN9 IREF9 VREF VTH VCALH VCALL VSSD9 VSSD9 VSSD9 VSSD9
+ VSSD9 VSSD9 VSSD9 VSSD9 VSSD9 VSSD9 HIT9 DONE9 CODE4 CODE3 CODE2 CODE1 CODE0 pixel
xpixel10 VDDA10 VSSA10 VDDD10 VSSD10 IN10 IREF10 VREF VTH VCALH VCALL VSSD10 VSSD10 VSSD10 VSSD10
+ VSSD10 VSSD10 VSSD10 VSSD10 VSSD10 VSSD10 HIT10 DONE10 CODE4 CODE3 CODE2 CODE1 CODE0 pixel
xpixel11 VDDA11 VSSA11 VDDD11 VSSD11 IN11 IREF11 VREF VTH VCALH VCALL VSSD11 VSSD11 VSSD11 VSSD11
+ VSSD11 VSSD11 VSSD11 VSSD11 VSSD11 VSSD11 HIT11 DONE11 CODE4 CODE3 CODE2 CODE1 CODE0 pixel
xpixel12 VDDA12 VSSA12 VDDD12 VSSD12 IN12 IREF12 VREF VTH VCALH VCALL VSSD12 VSSD12 VSSD12 VSSD12
+ VSSD12 VSSD12 VSSD12 VSSD12 VSSD12 VSSD12 HIT12 DONE12 CODE4 CODE3 CODE2 CODE1 CODE0 pixel
xpixel13 VDDA13 VSSA13 VDDD13 VSSD13 IN13 IREF13 VREF VTH VCALH VCALL VSSD13 VSSD13 VSSD13 VSSD13
+ VSSD13 VSSD13 VSSD13 VSSD13 VSSD13 VSSD13 HIT13 DONE13 CODE4 CODE3 CODE2 CODE1 CODE0 pixel
xpixel14 VDDA14 VSSA14 VDDD14 VSSD14 IN14 IREF14 VREF VTH VCALH VCALL VSSD14 VSSD14 VSSD14 VSSD14
+ VSSD14 VSSD14 VSSD14 VSSD14 VSSD14 VSSD14 HIT14 DONE14 CODE4 CODE3 CODE2 CODE1 CODE0 pixel
xpixel15 VDDA15 VSSA15 VDDD15 VSSD15 IN15 IREF15 VREF VTH VCALH VCALL VSSD15 VSSD15 VSSD15 VSSD15
+ VSSD15 VSSD15 VSSD15 VSSD15 VSSD15 VSSD15 HIT15 DONE15 CODE4 CODE3 CODE2 CODE1 CODE0 pixel
xpixel16 VDDA16 VSSA16 VDDD16 VSSD16 IN16 IREF16 VREF VTH VCALH VCALL VSSD16 VSSD16 VSSD16 VSSD16
+ VSSD16 VSSD16 VSSD16 VSSD16 VSSD16 VSSD16 HIT16 DONE16 CODE4 CODE3 CODE2 CODE1 CODE0 pixel

* sensor of 100 fF returned to its own pixel's VSSA, and HIT loaded by one gate as by the pixel's TDC
Csensor1 IN1 VSSA1 100f
Csensor2 IN2 VSSA2 100f
Csensor3 IN3 VSSA3 100f
Csensor4 IN4 VSSA4 100f
Csensor5 IN5 VSSA5 100f
Csensor6 IN6 VSSA6 100f
Csensor7 IN7 VSSA7 100f
Csensor8 IN8 VSSA8 100f
Csensor9 IN9 VSSA9 100f
Csensor10 IN10 VSSA10 100f
Csensor11 IN11 VSSA11 100f
Csensor12 IN12 VSSA12 100f
Csensor13 IN13 VSSA13 100f
Csensor14 IN14 VSSA14 100f
Csensor15 IN15 VSSA15 100f
Csensor16 IN16 VSSA16 100f
xload1 HIT1 VSSD1 VSSD1 VDDD1 VDDD1 HIT_B1 sky130_fd_sc_hd__inv_1
xload2 HIT2 VSSD2 VSSD2 VDDD2 VDDD2 HIT_B2 sky130_fd_sc_hd__inv_1
xload3 HIT3 VSSD3 VSSD3 VDDD3 VDDD3 HIT_B3 sky130_fd_sc_hd__inv_1
xload4 HIT4 VSSD4 VSSD4 VDDD4 VDDD4 HIT_B4 sky130_fd_sc_hd__inv_1
xload5 HIT5 VSSD5 VSSD5 VDDD5 VDDD5 HIT_B5 sky130_fd_sc_hd__inv_1
xload6 HIT6 VSSD6 VSSD6 VDDD6 VDDD6 HIT_B6 sky130_fd_sc_hd__inv_1
xload7 HIT7 VSSD7 VSSD7 VDDD7 VDDD7 HIT_B7 sky130_fd_sc_hd__inv_1
xload8 HIT8 VSSD8 VSSD8 VDDD8 VDDD8 HIT_B8 sky130_fd_sc_hd__inv_1
xload9 HIT9 VSSD9 VSSD9 VDDD9 VDDD9 HIT_B9 sky130_fd_sc_hd__inv_1
xload10 HIT10 VSSD10 VSSD10 VDDD10 VDDD10 HIT_B10 sky130_fd_sc_hd__inv_1
xload11 HIT11 VSSD11 VSSD11 VDDD11 VDDD11 HIT_B11 sky130_fd_sc_hd__inv_1
xload12 HIT12 VSSD12 VSSD12 VDDD12 VDDD12 HIT_B12 sky130_fd_sc_hd__inv_1
xload13 HIT13 VSSD13 VSSD13 VDDD13 VDDD13 HIT_B13 sky130_fd_sc_hd__inv_1
xload14 HIT14 VSSD14 VSSD14 VDDD14 VDDD14 HIT_B14 sky130_fd_sc_hd__inv_1
xload15 HIT15 VSSD15 VSSD15 VDDD15 VDDD15 HIT_B15 sky130_fd_sc_hd__inv_1
xload16 HIT16 VSSD16 VSSD16 VDDD16 VDDD16 HIT_B16 sky130_fd_sc_hd__inv_1

* bias lines from the master's outputs
Cbias1 IREF1 VSSA1 {1*bias_line_cap}
Cbias2 IREF2 VSSA2 {2*bias_line_cap}
Cbias3 IREF3 VSSA3 {3*bias_line_cap}
Cbias4 IREF4 VSSA4 {4*bias_line_cap}
Cbias5 IREF5 VSSA5 {5*bias_line_cap}
Cbias6 IREF6 VSSA6 {6*bias_line_cap}
Cbias7 IREF7 VSSA7 {7*bias_line_cap}
Cbias8 IREF8 VSSA8 {8*bias_line_cap}
Cbias9 IREF9 VSSA9 {9*bias_line_cap}
Cbias10 IREF10 VSSA10 {10*bias_line_cap}
Cbias11 IREF11 VSSA11 {11*bias_line_cap}
Cbias12 IREF12 VSSA12 {12*bias_line_cap}
Cbias13 IREF13 VSSA13 {13*bias_line_cap}
Cbias14 IREF14 VSSA14 {14*bias_line_cap}
Cbias15 IREF15 VSSA15 {15*bias_line_cap}
Cbias16 IREF16 VSSA16 {16*bias_line_cap}

* after the pixels, as in the pixel benches, so that the pixels draw their mismatch first
xmaster VDDA VSSA IREF IREF1 IREF2 IREF3 IREF4 IREF5 IREF6 IREF7 IREF8
+ IREF9 IREF10 IREF11 IREF12 IREF13 IREF14 IREF15 IREF16 col_bias
.ends
