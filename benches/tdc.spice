* tdc bench, the pixel under test with its ring and logic, the Gray counter and the discriminator that makes HIT
.param trst=1n thit=10n tsel=1 hit_current=6u

* pixel under test
xring VDDD VSSD VCTRL_LOCAL RUN RING gro
xtdc VDDD VSSD CLK RST_N HIT RING TS11 TS10 TS9 TS8 TS7 TS6 TS5 TS4 TS3 TS2 TS1 TS0 SEL CLEAR READ_CODES CODE4 CODE3 CODE2 CODE1 CODE0 RUN FLAG
+ DATA22 DATA21 DATA20 DATA19 DATA18 DATA17 DATA16 DATA15 DATA14 DATA13 DATA12 DATA11 DATA10 DATA9 DATA8 DATA7 DATA6 DATA5 DATA4 DATA3 DATA2 DATA1 DATA0 pixel_tdc

* time stamp from the foot's Gray counter; each TS line carries fifteen more pixels and the column's wire
xgray VDDD VSSD CLK RST_N TS11 TS10 TS9 TS8 TS7 TS6 TS5 TS4 TS3 TS2 TS1 TS0 gray
Cts0 TS0 VSSD 150f
Cts1 TS1 VSSD 150f
Cts2 TS2 VSSD 150f
Cts3 TS3 VSSD 150f
Cts4 TS4 VSSD 150f
Cts5 TS5 VSSD 150f
Cts6 TS6 VSSD 150f
Cts7 TS7 VSSD 150f
Cts8 TS8 VSSD 150f
Cts9 TS9 VSSD 150f
Cts10 TS10 VSSD 150f
Cts11 TS11 VSSD 150f

* the column's data bus, about 2 mm of wire a line
Cdata0 DATA0 VSSD 300f
Cdata1 DATA1 VSSD 300f
Cdata2 DATA2 VSSD 300f
Cdata3 DATA3 VSSD 300f
Cdata4 DATA4 VSSD 300f
Cdata5 DATA5 VSSD 300f
Cdata6 DATA6 VSSD 300f
Cdata7 DATA7 VSSD 300f
Cdata8 DATA8 VSSD 300f
Cdata9 DATA9 VSSD 300f
Cdata10 DATA10 VSSD 300f
Cdata11 DATA11 VSSD 300f
Cdata12 DATA12 VSSD 300f
Cdata13 DATA13 VSSD 300f
Cdata14 DATA14 VSSD 300f
Cdata15 DATA15 VSSD 300f
Cdata16 DATA16 VSSD 300f
Cdata17 DATA17 VSSD 300f
Cdata18 DATA18 VSSD 300f
Cdata19 DATA19 VSSD 300f
Cdata20 DATA20 VSSD 300f
Cdata21 DATA21 VSSD 300f
Cdata22 DATA22 VSSD 300f

* HIT from the discriminator: its first stage's currents swap sides at thit with 1 ns edges, a large hit that
* fires HIT within a few ns, on a sink bias from a 1 uA diode as in the pixel's bias
Ibias vdda_src VBN 1u
XMbias VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 L=4 W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Ia vdda_src OUTA pwl(0 1.5u {thit} 1.5u {thit+1n} 0.3u)
Ra vdda_src OUTA 1g
Ib vdda_src OUTB pwl(0 0.9u {thit} 0.9u {thit+1n} {hit_current})
Rb vdda_src OUTB 1g
xdisc VDDA VSSA VDDD VSSD OUTA OUTB VBN HIT discriminator
* the trim logic's load on HIT
xload HIT VSSD VSSD VDDD VDDD HIT_B sky130_fd_sc_hd__inv_1

* pixel controls through 1 kOhm: reset released at trst, SEL raised at tsel to read the word, code 0
Vrst rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vddd})
Rrst rst_src RST_N 1k
Vsel sel_src 0 pwl(0 0 {tsel} 0 {tsel+1n} {vddd})
Rsel sel_src SEL 1k
Rclear CLEAR VSSD 1k
Rread READ_CODES VSSD 1k
Rcode0 CODE0 VSSD 1k
Rcode1 CODE1 VSSD 1k
Rcode2 CODE2 VSSD 1k
Rcode3 CODE3 VSSD 1k
Rcode4 CODE4 VSSD 1k
