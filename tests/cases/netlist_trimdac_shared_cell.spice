* trim dac netlist with unary cell 3 written as one device of m=8, which shares one mismatch draw
.subckt tatfda_trimdac avdd avss vcm vbp b0 b0b b1 b1b b2 b2b t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b shift shiftb xp xn
+ vclamp
*.PININFO avdd:B avss:B vcm:I vbp:I b0:I b0b:I b1:I b1b:I b2:I b2b:I t0:I t0b:I t1:I t1b:I t2:I t2b:I t3:I t3b:I t4:I t4b:I t5:I
*+ t5b:I t6:I t6b:I shift:I shiftb:I xp:B xn:B vclamp:O
XR1 vcm vclamp avss rppd w=1u l=190u m=1 b=0
XR2 vclamp tap2 avss rppd w=1u l=190u m=1 b=0
XR3 tap2 tap3 avss rppd w=1u l=190u m=1 b=0
XR4 tap3 vref avss rppd w=1u l=190u m=1 b=0
XR5 vref avss avss rppd w=1u l=190u m=1 b=0
XR6 sense avss avss rppd w=1u l=364u m=1 b=0
XM1 tail vbp avdd avdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XM2 mirror vref tail avdd sg13_hv_pmos w=20u l=4u ng=2 m=1
XM3 drive sense tail avdd sg13_hv_pmos w=20u l=4u ng=2 m=1
XM4 mirror mirror avss avss sg13_hv_nmos w=8u l=8u ng=1 m=1
XM5 drive mirror avss avss sg13_hv_nmos w=8u l=8u ng=1 m=1
XC1 drive avss cap_cmim w=18u l=18u m=1
XM6 pbias drive sense avss sg13_hv_nmos w=10u l=1u ng=1 m=1
XMPR[15] pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPR[14] pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPR[13] pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPR[12] pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPR[11] pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPR[10] pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPR[9] pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPR[8] pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPR[7] pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPR[6] pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPR[5] pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPR[4] pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPR[3] pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPR[2] pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPR[1] pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPR[0] pbias pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPF[15] dref pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPF[14] dref pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPF[13] dref pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPF[12] dref pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPF[11] dref pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPF[10] dref pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPF[9] dref pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPF[8] dref pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPF[7] dref pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPF[6] dref pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPF[5] dref pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPF[4] dref pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPF[3] dref pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPF[2] dref pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPF[1] dref pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPF[0] dref pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[31] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[30] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[29] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[28] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[27] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[26] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[25] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[24] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[23] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[22] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[21] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[20] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[19] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[18] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[17] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[16] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[15] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[14] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[13] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[12] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[11] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[10] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[9] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[8] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[7] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[6] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[5] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[4] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[3] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[2] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[1] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPP[0] xp pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[31] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[30] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[29] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[28] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[27] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[26] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[25] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[24] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[23] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[22] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[21] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[20] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[19] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[18] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[17] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[16] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[15] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[14] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[13] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[12] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[11] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[10] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[9] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[8] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[7] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[6] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[5] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[4] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[3] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[2] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[1] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMPN[0] xn pbias avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
XMND[15] dref nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMND[14] dref nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMND[13] dref nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMND[12] dref nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMND[11] dref nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMND[10] dref nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMND[9] dref nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMND[8] dref nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMND[7] dref nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMND[6] dref nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMND[5] dref nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMND[4] dref nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMND[3] dref nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMND[2] dref nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMND[1] dref nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMND[0] dref nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMB0 cell0 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMB1[1] cell1 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMB1[0] cell1 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMB2[3] cell2 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMB2[2] cell2 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMB2[1] cell2 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMB2[0] cell2 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMS cell_shift nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT0[7] unary0 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT0[6] unary0 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT0[5] unary0 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT0[4] unary0 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT0[3] unary0 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT0[2] unary0 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT0[1] unary0 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT0[0] unary0 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT1[7] unary1 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT1[6] unary1 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT1[5] unary1 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT1[4] unary1 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT1[3] unary1 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT1[2] unary1 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT1[1] unary1 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT1[0] unary1 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT2[7] unary2 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT2[6] unary2 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT2[5] unary2 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT2[4] unary2 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT2[3] unary2 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT2[2] unary2 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT2[1] unary2 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT2[0] unary2 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT3 unary3 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=8
XMT4[7] unary4 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT4[6] unary4 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT4[5] unary4 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT4[4] unary4 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT4[3] unary4 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT4[2] unary4 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT4[1] unary4 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT4[0] unary4 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT5[7] unary5 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT5[6] unary5 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT5[5] unary5 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT5[4] unary5 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT5[3] unary5 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT5[2] unary5 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT5[1] unary5 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT5[0] unary5 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT6[7] unary6 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT6[6] unary6 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT6[5] unary6 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT6[4] unary6 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT6[3] unary6 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT6[2] unary6 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT6[1] unary6 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMT6[0] unary6 nbias avss avss sg13_hv_nmos w=1u l=80u ng=1 m=1
XMH avdd dref nbias avss sg13_hv_nmos w=20u l=1u ng=2 m=1
XMHS nbias nbias avss avss sg13_hv_nmos w=4u l=4u ng=1 m=1
XC2 avdd dref cap_cmim w=36u l=36u m=1
XMSN0 xn b0 cell0 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMSP0 xp b0b cell0 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMSN1 xn b1 cell1 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMSP1 xp b1b cell1 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMSN2 xn b2 cell2 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMSP2 xp b2b cell2 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMTN0 xn t0 unary0 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMTP0 xp t0b unary0 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMTN1 xn t1 unary1 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMTP1 xp t1b unary1 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMTN2 xn t2 unary2 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMTP2 xp t2b unary2 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMTN3 xn t3 unary3 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMTP3 xp t3b unary3 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMTN4 xn t4 unary4 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMTP4 xp t4b unary4 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMTN5 xn t5 unary5 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMTP5 xp t5b unary5 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMTN6 xn t6 unary6 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMTP6 xp t6b unary6 avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMSS1 xp shift cell_shift avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMSS0 avdd shiftb cell_shift avss sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XC3 xp avss cparasitic C=16f
XC4 xn avss cparasitic C=16f
XC5 nbias avss cparasitic C=25f
XC6 pbias avss cparasitic C=20f
XC7 unary0 avss cparasitic C=4f
XC8 unary1 avss cparasitic C=4f
XC9 unary2 avss cparasitic C=4f
XC10 unary3 avss cparasitic C=4f
XC11 unary4 avss cparasitic C=4f
XC12 unary5 avss cparasitic C=4f
XC13 unary6 avss cparasitic C=4f
XC14 cell2 avss cparasitic C=3f
XC15 cell1 avss cparasitic C=2f
XC16 cell0 avss cparasitic C=2f
XC17 cell_shift avss cparasitic C=2f
XC18 sense avss cparasitic C=5f
XC19 drive avss cparasitic C=3f
XC20 vref avss cparasitic C=3f
XC21 mirror avss cparasitic C=2f
XC22 tail avss cparasitic C=2f
XC23 vclamp avss cparasitic C=2f
XC24 tap2 avss cparasitic C=2f
XC25 tap3 avss cparasitic C=2f
XC26 dref avss cparasitic C=4f
XC27 b0 avss cparasitic C=4f
XC28 b1 avss cparasitic C=4f
XC29 b2 avss cparasitic C=4f
XC30 b0b avss cparasitic C=4f
XC31 b1b avss cparasitic C=4f
XC32 b2b avss cparasitic C=4f
XC33 t0 avss cparasitic C=4f
XC34 t1 avss cparasitic C=4f
XC35 t2 avss cparasitic C=4f
XC36 t3 avss cparasitic C=4f
XC37 t4 avss cparasitic C=4f
XC38 t5 avss cparasitic C=4f
XC39 t6 avss cparasitic C=4f
XC40 t0b avss cparasitic C=4f
XC41 t1b avss cparasitic C=4f
XC42 t2b avss cparasitic C=4f
XC43 t3b avss cparasitic C=4f
XC44 t4b avss cparasitic C=4f
XC45 t5b avss cparasitic C=4f
XC46 t6b avss cparasitic C=4f
XC47 shift avss cparasitic C=4f
XC48 shiftb avss cparasitic C=4f
.ends
