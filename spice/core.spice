* leopix core: CSA, Krummenacher network and discriminator input pair
.include ../build/netlist/csa.spice
.include ../build/netlist/krummenacher.spice
.include ../build/netlist/disc_input.spice

.subckt core VDDA VSSA IN VREF VTH VBN VBP VCP VCN VBK OUTA OUTB
xcsa VDDA VSSA IN VCSA VCSA VSF VBP VCP VCN VBN csa
xkrum VDDA VSSA IN VCSA VREF VBK krummenacher
xdin VDDA VSSA VSF VTH VBP VBN OUTA OUTB disc_input
.ends
