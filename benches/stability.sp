leopix stability: loop gain of the CSA with its Krummenacher feedback, broken at VCSA
* The leaf cells are wired as in the core, except that the amplifier output (VCSA) and its loads
* (Cf, follower, Krummenacher gate on VFB) are joined through the probe.
.include ../build/netlist/bias.spice
.include ../build/netlist/csa.spice
.include ../build/netlist/krummenacher.spice
.include ../build/netlist/disc_input.spice
.include ../build/netlist/discriminator.spice
.include ../build/netlist/dac5.spice
.include ../build/netlist/inject.spice
.param vth=0.95 vac=0 iac=0

Vdda vdda_src 0 {vdd}
Rdda vdda_src VDDA 1
Vddd vddd_src 0 {vddd}
Rddd vddd_src VDDD 1
Iref vdda_src IREF_MASTER 1u
Vref vref_src 0 0.9
Rref vref_src VREF 1k
Vth vth_src 0 {vth}
Rth vth_src VTH 1k
Csensor IN 0 100f

xbias VDDA 0 IREF VBP VCP VCN VBK VBD bias
xcsa VDDA 0 IN VCSA VFB VSF VBP VCP VCN IREF csa
xkrum VDDA 0 IN VFB VREF VBK krummenacher
xdin VDDA 0 VSF VTH VBP IREF OUTA OUTB disc_input
xdac VDDA 0 VDDD 0 VBD VDDD 0 0 0 0 OUTA OUTB dac5
xdisc VDDA 0 VDDD 0 OUTA OUTB IREF HIT discriminator
xinj VDDD 0 IN 0 VDDA VDDA inject

* column bias master, last so that the blocks' mismatch draws keep their order; the other outputs stay open
xmaster VDDA 0 IREF_MASTER IREF UNUSED2 UNUSED3 UNUSED4 UNUSED5 UNUSED6 UNUSED7 UNUSED8 UNUSED9 UNUSED10
+ UNUSED11 UNUSED12 UNUSED13 UNUSED14 UNUSED15 UNUSED16 col_bias

* probe: series voltage and shunt current at the break
Vprobe VCSA VFB dc 0 ac {vac}
Iprobe 0 VCSA dc 0 ac {iac}

* Without a guess within a few millivolts on VCSA, IN and the Krummenacher node K, the operating point of the .ac
* runs needs gmin stepping at tt_1v80_27c and ff_1v98_70c, and IN and K move with the corner. The guess comes
* from a first operating point.
.param vcsaguess=0.9 inguess=0.58 kguess=0.55
.nodeset v(VCSA)={vcsaguess} v(VFB)={vcsaguess} v(IN)={inguess} v(xkrum.K)={kguess}

.control
op
let vcsa_op = v(VCSA)
let in_op = v(IN)
let k_op = v(xkrum.K)
alterparam vcsaguess = $&vcsa_op
alterparam inguess = $&in_op
alterparam kguess = $&k_op
alterparam vac = 1
reset
ac dec 20 1k 10g
alterparam vac = 0
alterparam iac = 1
reset
ac dec 20 1k 10g

* With the amplifier a current Gm v(VFB) into VCSA, its output admittance Yo and the load admittance Yl,
* the two runs give Yl, Gm - Yo and Yo; the loop gain is Gm / (Yo + Yl).
let yl = ac2.i(vprobe) / ac2.v(VCSA)
let gm_minus_yo = yl - 1 / ac2.v(VCSA)
let yo = gm_minus_yo * ac1.v(VFB) - ac1.i(vprobe)
let loop = -(gm_minus_yo + yo) / (yo + yl)
let loop_db = db(loop)
let loop_deg = 180 / pi * ph(loop)
meas ac unity when loop_db=0 fall=last
meas ac phase_at_unity find loop_deg at=unity
let phase_margin_deg = 180 + phase_at_unity
let dc_loop_db = loop_db[0]
print dc_loop_db unity phase_margin_deg
.endc
.end
