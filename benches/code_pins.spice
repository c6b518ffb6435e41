* code pins, which the trim logic drives in the whole pixel, from the CFG_CODE parameters of the drive
Vcode_dc4 code_dc4 0 {c4*vddd}
Rcode_dc4 code_dc4 CODE4 1k
Vcode_dc3 code_dc3 0 {c3*vddd}
Rcode_dc3 code_dc3 CODE3 1k
Vcode_dc2 code_dc2 0 {c2*vddd}
Rcode_dc2 code_dc2 CODE2 1k
Vcode_dc1 code_dc1 0 {c1*vddd}
Rcode_dc1 code_dc1 CODE1 1k
Vcode_dc0 code_dc0 0 {c0*vddd}
Rcode_dc0 code_dc0 CODE0 1k
