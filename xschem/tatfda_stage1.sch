v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {signal path} 0 -260 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M1 l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
T {input pair, W L near 100 um2 for about 1 mV offset sigma,
moderate inversion for gm1 = 1.5 mS at 150 uA} 40 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l1 lab=dn}
C {lab_pin.sym} -20 400 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 430 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 400 0 1 {name=l4 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=M2 l=1u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l5 lab=dp}
C {lab_pin.sym} 380 400 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 430 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 400 0 1 {name=l8 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M3 l=1u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
T {nmos cascode, 0.5 V or more across the pair at ss and -20 C} 40 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=o1n}
C {lab_pin.sym} -20 250 0 0 {name=l10 lab=vcn}
C {lab_pin.sym} 20 280 0 1 {name=l11 lab=dn}
C {lab_pin.sym} 20 250 0 1 {name=l12 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 250 0 0 {name=M4 l=1u w=50u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l13 lab=o1p}
C {lab_pin.sym} 380 250 0 0 {name=l14 lab=vcn}
C {lab_pin.sym} 420 280 0 1 {name=l15 lab=dp}
C {lab_pin.sym} 420 250 0 1 {name=l16 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=M5 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
T {pmos cascode, wide so its source sits 0.35 V below avdd} 40 120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=xn}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=vcp}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=o1n}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 100 0 0 {name=M6 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l21 lab=xp}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 420 130 0 1 {name=l23 lab=o1p}
C {lab_pin.sym} 420 100 0 1 {name=l24 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -50 0 0 {name=M7 l=2u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
T {load, 15 units of the vbp source for 150 uA, long for low flicker noise} 40 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -80 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} -20 -50 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 20 -20 0 1 {name=l27 lab=xn}
C {lab_pin.sym} 20 -50 0 1 {name=l28 lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -50 0 0 {name=M8 l=2u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l29 lab=avdd}
C {lab_pin.sym} 380 -50 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 420 -20 0 1 {name=l31 lab=xp}
C {lab_pin.sym} 420 -50 0 1 {name=l32 lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 550 0 0 {name=M9 l=2u w=120u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
T {tail, ten times the cmfb mirror diode for 300 uA, 0.3 V overdrive} 240 570 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 520 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 180 550 0 0 {name=l34 lab=vtail}
C {lab_pin.sym} 220 580 0 1 {name=l35 lab=avss}
C {lab_pin.sym} 220 550 0 1 {name=l36 lab=avss}
T {start-up clamps} 700 -260 0 0 0.4 0.4 {}
T {gates below vcm, so they take the tail and pull o1 low only
when the input common mode collapses (both outputs stuck low)} 700 -230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=M19 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide enough to carry the whole tail with 0.2 V left across it} 740 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 370 0 1 {name=l37 lab=dn}
C {lab_pin.sym} 680 400 0 0 {name=l38 lab=vclamp}
C {lab_pin.sym} 720 430 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 720 400 0 1 {name=l40 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 400 0 0 {name=M20 l=1u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l41 lab=dp}
C {lab_pin.sym} 980 400 0 0 {name=l42 lab=vclamp}
C {lab_pin.sym} 1020 430 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 1020 400 0 1 {name=l44 lab=avss}
T {common-mode feedback} 1400 -260 0 0 0.4 0.4 {}
T {the vcm-side drains are summed: with the inverting second stage
the output-side drains would close a positive loop} 1400 -230 0 0 0.25 0.25 {}
T {each output is sensed at the midpoint of a divider to vcm, so a pair sees
half the swing and stays linear to 0.75 V per side} 1400 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1400 650 0 0 {name=R3 w=1e-6 l=90e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 620 0 1 {name=l201 lab=outp}
C {lab_pin.sym} 1400 680 0 1 {name=l202 lab=sp}
T {divider, about 25 kohm each half, far above the 10 kohm feedback load} 1420 670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 800 0 0 {name=R4 w=1e-6 l=90e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 770 0 1 {name=l203 lab=sp}
C {lab_pin.sym} 1400 830 0 1 {name=l204 lab=vcm}
C {sg13g2_pr/rppd.sym} 2000 650 0 0 {name=R5 w=1e-6 l=90e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 620 0 1 {name=l205 lab=outn}
C {lab_pin.sym} 2000 680 0 1 {name=l206 lab=sn}
C {sg13g2_pr/rppd.sym} 2000 800 0 0 {name=R6 w=1e-6 l=90e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 770 0 1 {name=l207 lab=sn}
C {lab_pin.sym} 2000 830 0 1 {name=l208 lab=vcm}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 250 0 0 {name=M10 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 220 0 1 {name=l209 lab=cdum}
C {lab_pin.sym} 1420 280 0 1 {name=l210 lab=s1a}
C {lab_pin.sym} 1380 250 0 0 {name=l211 lab=sp}
C {lab_pin.sym} 1420 250 0 1 {name=l212 lab=avss}
T {cmfb pairs, long against offset} 1440 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 250 0 0 {name=M11 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 220 0 1 {name=l213 lab=csum}
C {lab_pin.sym} 1720 280 0 1 {name=l214 lab=s1b}
C {lab_pin.sym} 1680 250 0 0 {name=l215 lab=vcm}
C {lab_pin.sym} 1720 250 0 1 {name=l216 lab=avss}
C {sg13g2_pr/rppd.sym} 1550 330 0 0 {name=R1 w=1e-6 l=100e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1550 300 0 1 {name=l217 lab=s1a}
C {lab_pin.sym} 1550 360 0 1 {name=l218 lab=s1b}
T {degeneration between the sources, about 28 kohm;
the pair steers fully only past 0.5 V at its gates} 1570 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 500 0 0 {name=M12 l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l219 lab=s1a}
C {lab_pin.sym} 1420 530 0 1 {name=l220 lab=avss}
C {lab_pin.sym} 1380 500 0 0 {name=l221 lab=vbn}
C {lab_pin.sym} 1420 500 0 1 {name=l222 lab=avss}
T {1.5 units of vbn, 15 uA in each source;
split tails keep the degeneration drop off their headroom} 1440 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 500 0 0 {name=M22 l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 470 0 1 {name=l223 lab=s1b}
C {lab_pin.sym} 1720 530 0 1 {name=l224 lab=avss}
C {lab_pin.sym} 1680 500 0 0 {name=l225 lab=vbn}
C {lab_pin.sym} 1720 500 0 1 {name=l226 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 250 0 0 {name=M13 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 1 {name=l227 lab=cdum}
C {lab_pin.sym} 2020 280 0 1 {name=l228 lab=s2a}
C {lab_pin.sym} 1980 250 0 0 {name=l229 lab=sn}
C {lab_pin.sym} 2020 250 0 1 {name=l230 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 250 0 0 {name=M14 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 220 0 1 {name=l231 lab=csum}
C {lab_pin.sym} 2320 280 0 1 {name=l232 lab=s2b}
C {lab_pin.sym} 2280 250 0 0 {name=l233 lab=vcm}
C {lab_pin.sym} 2320 250 0 1 {name=l234 lab=avss}
C {sg13g2_pr/rppd.sym} 2150 330 0 0 {name=R2 w=1e-6 l=100e-6 model=rppd body=avss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2150 300 0 1 {name=l235 lab=s2a}
C {lab_pin.sym} 2150 360 0 1 {name=l236 lab=s2b}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 500 0 0 {name=M15 l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l237 lab=s2a}
C {lab_pin.sym} 2020 530 0 1 {name=l238 lab=avss}
C {lab_pin.sym} 1980 500 0 0 {name=l239 lab=vbn}
C {lab_pin.sym} 2020 500 0 1 {name=l240 lab=avss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 500 0 0 {name=M23 l=2u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l241 lab=s2b}
C {lab_pin.sym} 2320 530 0 1 {name=l242 lab=avss}
C {lab_pin.sym} 2280 500 0 0 {name=l243 lab=vbn}
C {lab_pin.sym} 2320 500 0 1 {name=l244 lab=avss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -50 0 0 {name=M16 l=2u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -80 0 1 {name=l245 lab=avdd}
C {lab_pin.sym} 1720 -20 0 1 {name=l246 lab=csum}
C {lab_pin.sym} 1680 -50 0 0 {name=l247 lab=csum}
C {lab_pin.sym} 1720 -50 0 1 {name=l248 lab=avdd}
T {sum diode, 3 units of the vbp density} 1740 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -50 0 0 {name=M21 l=2u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -80 0 1 {name=l249 lab=avdd}
C {lab_pin.sym} 2020 -20 0 1 {name=l250 lab=cdum}
C {lab_pin.sym} 1980 -50 0 0 {name=l251 lab=cdum}
C {lab_pin.sym} 2020 -50 0 1 {name=l252 lab=avdd}
T {dummy diode, gives the output-side drains the same voltage
as the summed side, which keeps the pairs balanced at vcm} 2040 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -50 0 0 {name=M17 l=2u w=48u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -80 0 1 {name=l253 lab=avdd}
C {lab_pin.sym} 2620 -20 0 1 {name=l254 lab=vtail}
C {lab_pin.sym} 2580 -50 0 0 {name=l255 lab=csum}
C {lab_pin.sym} 2620 -50 0 1 {name=l256 lab=avdd}
T {copies the summed current to the tail diode} 2640 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 250 0 0 {name=M24 l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 220 0 1 {name=l257 lab=vtail}
C {lab_pin.sym} 2620 280 0 1 {name=l258 lab=n18}
C {lab_pin.sym} 2580 250 0 0 {name=l259 lab=vcm}
C {lab_pin.sym} 2620 250 0 1 {name=l260 lab=avss}
T {replica of a pair device at the pair's density, holds the
diode's drain at the tail node's voltage over corners} 2640 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 450 0 0 {name=M18 l=2u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 420 0 1 {name=l261 lab=n18}
C {lab_pin.sym} 2620 480 0 1 {name=l262 lab=avss}
C {lab_pin.sym} 2580 450 0 0 {name=l263 lab=vtail}
C {lab_pin.sym} 2620 450 0 1 {name=l264 lab=avss}
T {tail diode, one tenth of the tail} 2640 470 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=avdd}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=avss}
C {ipin.sym} -400 -140 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -110 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -80 0 0 {name=p5 lab=o1p}
C {opin.sym} -400 -50 0 0 {name=p6 lab=o1n}
C {iopin.sym} -400 -20 0 0 {name=p7 lab=xp}
C {iopin.sym} -400 10 0 0 {name=p8 lab=xn}
C {ipin.sym} -400 40 0 0 {name=p9 lab=outp}
C {ipin.sym} -400 70 0 0 {name=p10 lab=outn}
C {ipin.sym} -400 100 0 0 {name=p11 lab=vcm}
C {ipin.sym} -400 130 0 0 {name=p12 lab=vbn}
C {ipin.sym} -400 160 0 0 {name=p13 lab=vbp}
C {ipin.sym} -400 190 0 0 {name=p14 lab=vcn}
C {ipin.sym} -400 220 0 0 {name=p15 lab=vcp}
C {ipin.sym} -400 250 0 0 {name=p16 lab=vclamp}
