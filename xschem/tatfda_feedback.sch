v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain-setting network} 0 -260 0 0 0.4 0.4 {}
T {R_in = R_f = 10 kohm per side, each four 2.5 kohm segments of one unit so that all four resistors track} 0 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=2e-6 l=19e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
T {unit segment, 2 um wide for matching, 2.5 kohm} 40 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=ia1}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R2 w=2e-6 l=19e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l3 lab=ia1}
C {lab_pin.sym} 0 130 0 1 {name=l4 lab=ia2}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R3 w=2e-6 l=19e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l5 lab=ia2}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=ia3}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R4 w=2e-6 l=19e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l7 lab=ia3}
C {lab_pin.sym} 0 330 0 1 {name=l8 lab=rip}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R5 w=2e-6 l=19e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l9 lab=inn}
C {lab_pin.sym} 300 30 0 1 {name=l10 lab=ib1}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=R6 w=2e-6 l=19e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 1 {name=l11 lab=ib1}
C {lab_pin.sym} 300 130 0 1 {name=l12 lab=ib2}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=R7 w=2e-6 l=19e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l13 lab=ib2}
C {lab_pin.sym} 300 230 0 1 {name=l14 lab=ib3}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R8 w=2e-6 l=19e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 1 {name=l15 lab=ib3}
C {lab_pin.sym} 300 330 0 1 {name=l16 lab=rin}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R9 w=2e-6 l=19e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 600 30 0 1 {name=l18 lab=fa1}
C {sg13g2_pr/rppd.sym} 600 100 0 0 {name=R10 w=2e-6 l=19e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 70 0 1 {name=l19 lab=fa1}
C {lab_pin.sym} 600 130 0 1 {name=l20 lab=fa2}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R11 w=2e-6 l=19e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 1 {name=l21 lab=fa2}
C {lab_pin.sym} 600 230 0 1 {name=l22 lab=fa3}
C {sg13g2_pr/rppd.sym} 600 300 0 0 {name=R12 w=2e-6 l=19e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 270 0 1 {name=l23 lab=fa3}
C {lab_pin.sym} 600 330 0 1 {name=l24 lab=rfp}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R13 w=2e-6 l=19e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 900 30 0 1 {name=l26 lab=fb1}
C {sg13g2_pr/rppd.sym} 900 100 0 0 {name=R14 w=2e-6 l=19e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 70 0 1 {name=l27 lab=fb1}
C {lab_pin.sym} 900 130 0 1 {name=l28 lab=fb2}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=R15 w=2e-6 l=19e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 1 {name=l29 lab=fb2}
C {lab_pin.sym} 900 230 0 1 {name=l30 lab=fb3}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R16 w=2e-6 l=19e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 270 0 1 {name=l31 lab=fb3}
C {lab_pin.sym} 900 330 0 1 {name=l32 lab=rfn}
C {sg13g2_pr/cap_cmim.sym} 1200 100 0 0 {name=C1 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
T {C_f, 0.4 pF, equal to the amplifier's input capacitance
with the switches, so R_f C_f = R_in C_in} 1240 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 70 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 1200 130 0 1 {name=l34 lab=rfp}
C {sg13g2_pr/cap_cmim.sym} 1500 100 0 0 {name=C2 model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 70 0 1 {name=l35 lab=outn}
C {lab_pin.sym} 1500 130 0 1 {name=l36 lab=rfn}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=inn}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=rip}
C {iopin.sym} -400 -50 0 0 {name=p6 lab=rin}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=rfp}
C {iopin.sym} -400 10 0 0 {name=p8 lab=rfn}
C {iopin.sym} -400 40 0 0 {name=p9 lab=avss}
