v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -400 0 1 {name=p0 lab=vdd}
C {iopin.sym} -1000 -360 0 1 {name=p1 lab=vss}
C {ipin.sym} -1000 -320 0 1 {name=p2 lab=pbias}
C {ipin.sym} -1000 -300 0 1 {name=p6 lab=pcas}
C {ipin.sym} -1000 -280 0 1 {name=p3 lab=trim_hv[4:0]}
C {ipin.sym} -1000 -240 0 1 {name=p4 lab=trim_hv_b[4:0]}
C {iopin.sym} -1000 -200 0 1 {name=p5 lab=drain}
T {output units} -600 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -580 -240 0 0 {name=RBASE[27:0] L=1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -580 -270 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} -580 -210 0 1 {name=l7 lab=source_base[27:0]}
C {lab_pin.sym} -600 -240 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 -120 0 0 {name=UBASE[27:0] W=1 L=20 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -580 -150 0 1 {name=l9 lab=source_base[27:0]}
C {lab_pin.sym} -620 -120 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} -580 -90 0 1 {name=l11 lab=summed}
C {lab_pin.sym} -580 -120 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -320 -240 0 0 {name=R1 L=1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -320 -270 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -320 -210 0 1 {name=l14 lab=source_1}
C {lab_pin.sym} -340 -240 0 0 {name=l15 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -340 -120 0 0 {name=U1 W=1 L=20 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -320 -150 0 1 {name=l16 lab=source_1}
C {lab_pin.sym} -360 -120 0 0 {name=l17 lab=leg_gate[0]}
C {lab_pin.sym} -320 -90 0 1 {name=l18 lab=summed}
C {lab_pin.sym} -320 -120 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -60 -240 0 0 {name=R2[1:0] L=1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -60 -270 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -60 -210 0 1 {name=l21 lab=source_2[1:0]}
C {lab_pin.sym} -80 -240 0 0 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -80 -120 0 0 {name=U2[1:0] W=1 L=20 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -60 -150 0 1 {name=l23 lab=source_2[1:0]}
C {lab_pin.sym} -100 -120 0 0 {name=l24 lab=leg_gate[1]}
C {lab_pin.sym} -60 -90 0 1 {name=l25 lab=summed}
C {lab_pin.sym} -60 -120 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 -240 0 0 {name=R4[3:0] L=1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 200 -210 0 1 {name=l28 lab=source_4[3:0]}
C {lab_pin.sym} 180 -240 0 0 {name=l29 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 -120 0 0 {name=U4[3:0] W=1 L=20 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 200 -150 0 1 {name=l30 lab=source_4[3:0]}
C {lab_pin.sym} 160 -120 0 0 {name=l31 lab=leg_gate[2]}
C {lab_pin.sym} 200 -90 0 1 {name=l32 lab=summed}
C {lab_pin.sym} 200 -120 0 1 {name=l33 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 460 -240 0 0 {name=R8[7:0] L=1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 460 -270 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 460 -210 0 1 {name=l35 lab=source_8[7:0]}
C {lab_pin.sym} 440 -240 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -120 0 0 {name=U8[7:0] W=1 L=20 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 460 -150 0 1 {name=l37 lab=source_8[7:0]}
C {lab_pin.sym} 420 -120 0 0 {name=l38 lab=leg_gate[3]}
C {lab_pin.sym} 460 -90 0 1 {name=l39 lab=summed}
C {lab_pin.sym} 460 -120 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 720 -240 0 0 {name=R16[15:0] L=1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -270 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 720 -210 0 1 {name=l42 lab=source_16[15:0]}
C {lab_pin.sym} 700 -240 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 -120 0 0 {name=U16[15:0] W=1 L=20 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l44 lab=source_16[15:0]}
C {lab_pin.sym} 680 -120 0 0 {name=l45 lab=leg_gate[4]}
C {lab_pin.sym} 720 -90 0 1 {name=l46 lab=summed}
C {lab_pin.sym} 720 -120 0 1 {name=l47 lab=vdd}
T {W 1 L 20 unit, the same device as M3 and M4. It sits in model bin phv_model.36 (W 0.75 to 1 um, L 8 to 20.2 um),} -600 -40 0 0 0.22 0.22 {}
T {where L no longer lowers gds. Alone it moves about 17000 ppm/V from 0.5 to 3.0 V at 114 nA, so R4 degenerates it.} -600 -15 0 0 0.22 0.22 {}
T {R4 unit of 0.35 x 1 um (about 8 kohm with its heads, under 1 mV at 114 nA): the core is flat to first order, so the branch trims almost no slope.} -600 10 0 0 0.22 0.22 {}
T {A longer unit adds a tilt that grows at ss_cold, where the cascoded design is already worst.} -600 35 0 0 0.22 0.22 {}
T {output cascode} 1000 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -120 0 0 {name=MCASCODE W=40 L=20 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.0073 nrs=0.0073 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=l126 lab=summed}
C {lab_pin.sym} 980 -120 0 0 {name=l127 lab=pcas}
C {lab_pin.sym} 1020 -90 0 1 {name=l128 lab=drain}
C {lab_pin.sym} 1020 -120 0 1 {name=l129 lab=vdd}
T {L 20 because a shorter channel multiplies impact ionization: at ff 125 C and 4.5 V across it,} 1000 -40 0 0 0.22 0.22 {}
T {a W 10 L 2 device adds 2 uA to its drain and W 20 L 4 adds 20 nA, against 7 nA at L 20.} 1000 -15 0 0 0.22 0.22 {}
T {W 40 keeps its V_DSsat at 0.34 to 0.41 V over the corners and its gate near 2.4 pF on pcas.} 1000 10 0 0 0.22 0.22 {}
T {leg switches} -600 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -580 200 0 0 {name=MPASS[4:0] W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -560 170 0 1 {name=l48 lab=pbias}
C {lab_pin.sym} -600 200 0 0 {name=l49 lab=pass_gate[4:0]}
C {lab_pin.sym} -560 230 0 1 {name=l50 lab=leg_gate[4:0]}
C {lab_pin.sym} -560 200 0 1 {name=l51 lab=vdd}
T {no DC current, L 1 keeps leakage into pbias low} -510 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -100 200 0 0 {name=MPULLUP[4:0] W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} -120 200 0 0 {name=l53 lab=pullup_gate[4:0]}
C {lab_pin.sym} -80 230 0 1 {name=l54 lab=leg_gate[4:0]}
C {lab_pin.sym} -80 200 0 1 {name=l55 lab=vdd}
T {no DC current, L 1 keeps leakage low} -30 220 0 0 0.2 0.2 {}
T {break-before-make drive} -600 300 0 0 0.4 0.4 {}
T {Each switch turns on only after the other one's gate has been high for two slow inverter delays.} -600 335 0 0 0.22 0.22 {}
T {Both inputs low (shifter mid-transition or vccd off) leaves both switches off.} -600 360 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -580 460 0 0 {name=MPASS_NAND_P1[4:0] W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -560 430 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} -600 460 0 0 {name=l57 lab=trim_hv[4:0]}
C {lab_pin.sym} -560 490 0 1 {name=l58 lab=pass_gate[4:0]}
C {lab_pin.sym} -560 460 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -380 460 0 0 {name=MPASS_NAND_P2[4:0] W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -360 430 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} -400 460 0 0 {name=l61 lab=pullup_delayed[4:0]}
C {lab_pin.sym} -360 490 0 1 {name=l62 lab=pass_gate[4:0]}
C {lab_pin.sym} -360 460 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -580 580 0 0 {name=MPASS_NAND_N1[4:0] W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -560 550 0 1 {name=l64 lab=pass_gate[4:0]}
C {lab_pin.sym} -600 580 0 0 {name=l65 lab=trim_hv[4:0]}
C {lab_pin.sym} -560 610 0 1 {name=l66 lab=pass_stack[4:0]}
C {lab_pin.sym} -560 580 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -580 700 0 0 {name=MPASS_NAND_N2[4:0] W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -560 670 0 1 {name=l68 lab=pass_stack[4:0]}
C {lab_pin.sym} -600 700 0 0 {name=l69 lab=pullup_delayed[4:0]}
C {lab_pin.sym} -560 730 0 1 {name=l70 lab=vss}
C {lab_pin.sym} -560 700 0 1 {name=l71 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -160 460 0 0 {name=MPASS_DELAY_P1[4:0] W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -140 430 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} -180 460 0 0 {name=l73 lab=pass_gate[4:0]}
C {lab_pin.sym} -140 490 0 1 {name=l74 lab=pass_delay_mid[4:0]}
C {lab_pin.sym} -140 460 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -160 580 0 0 {name=MPASS_DELAY_N1[4:0] W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -140 550 0 1 {name=l76 lab=pass_delay_mid[4:0]}
C {lab_pin.sym} -180 580 0 0 {name=l77 lab=pass_gate[4:0]}
C {lab_pin.sym} -140 610 0 1 {name=l78 lab=vss}
C {lab_pin.sym} -140 580 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 460 0 0 {name=MPASS_DELAY_P2[4:0] W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 80 430 0 1 {name=l80 lab=vdd}
C {lab_pin.sym} 40 460 0 0 {name=l81 lab=pass_delay_mid[4:0]}
C {lab_pin.sym} 80 490 0 1 {name=l82 lab=pass_delayed[4:0]}
C {lab_pin.sym} 80 460 0 1 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 580 0 0 {name=MPASS_DELAY_N2[4:0] W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 80 550 0 1 {name=l84 lab=pass_delayed[4:0]}
C {lab_pin.sym} 40 580 0 0 {name=l85 lab=pass_delay_mid[4:0]}
C {lab_pin.sym} 80 610 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 80 580 0 1 {name=l87 lab=vss}
T {NAND at minimum size, it drives one switch gate} -580 780 0 0 0.2 0.2 {}
T {L 4 slows the feedback so a switch is fully off before the other one turns on} -160 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -580 920 0 0 {name=MPULLUP_NAND_P1[4:0] W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -560 890 0 1 {name=l88 lab=vdd}
C {lab_pin.sym} -600 920 0 0 {name=l89 lab=trim_hv_b[4:0]}
C {lab_pin.sym} -560 950 0 1 {name=l90 lab=pullup_gate[4:0]}
C {lab_pin.sym} -560 920 0 1 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -380 920 0 0 {name=MPULLUP_NAND_P2[4:0] W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -360 890 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} -400 920 0 0 {name=l93 lab=pass_delayed[4:0]}
C {lab_pin.sym} -360 950 0 1 {name=l94 lab=pullup_gate[4:0]}
C {lab_pin.sym} -360 920 0 1 {name=l95 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -580 1040 0 0 {name=MPULLUP_NAND_N1[4:0] W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -560 1010 0 1 {name=l96 lab=pullup_gate[4:0]}
C {lab_pin.sym} -600 1040 0 0 {name=l97 lab=trim_hv_b[4:0]}
C {lab_pin.sym} -560 1070 0 1 {name=l98 lab=pullup_stack[4:0]}
C {lab_pin.sym} -560 1040 0 1 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -580 1160 0 0 {name=MPULLUP_NAND_N2[4:0] W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -560 1130 0 1 {name=l100 lab=pullup_stack[4:0]}
C {lab_pin.sym} -600 1160 0 0 {name=l101 lab=pass_delayed[4:0]}
C {lab_pin.sym} -560 1190 0 1 {name=l102 lab=vss}
C {lab_pin.sym} -560 1160 0 1 {name=l103 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -160 920 0 0 {name=MPULLUP_DELAY_P1[4:0] W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -140 890 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} -180 920 0 0 {name=l105 lab=pullup_gate[4:0]}
C {lab_pin.sym} -140 950 0 1 {name=l106 lab=pullup_delay_mid[4:0]}
C {lab_pin.sym} -140 920 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -160 1040 0 0 {name=MPULLUP_DELAY_N1[4:0] W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -140 1010 0 1 {name=l108 lab=pullup_delay_mid[4:0]}
C {lab_pin.sym} -180 1040 0 0 {name=l109 lab=pullup_gate[4:0]}
C {lab_pin.sym} -140 1070 0 1 {name=l110 lab=vss}
C {lab_pin.sym} -140 1040 0 1 {name=l111 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 60 920 0 0 {name=MPULLUP_DELAY_P2[4:0] W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 80 890 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} 40 920 0 0 {name=l113 lab=pullup_delay_mid[4:0]}
C {lab_pin.sym} 80 950 0 1 {name=l114 lab=pullup_delayed[4:0]}
C {lab_pin.sym} 80 920 0 1 {name=l115 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 60 1040 0 0 {name=MPULLUP_DELAY_N2[4:0] W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 80 1010 0 1 {name=l116 lab=pullup_delayed[4:0]}
C {lab_pin.sym} 40 1040 0 0 {name=l117 lab=pullup_delay_mid[4:0]}
C {lab_pin.sym} 80 1070 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 80 1040 0 1 {name=l119 lab=vss}
T {same sizes as the pass side} -580 1240 0 0 0.2 0.2 {}
