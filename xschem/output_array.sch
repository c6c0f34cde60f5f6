v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output units} 0 -760 0 0 0.4 0.4 {}
T {output cascode} 2000 -760 0 0 0.4 0.4 {}
T {W 1 L 20 unit, the same device as M3 and M4. It sits in model bin phv_model.36 (W 0.75 to 1 um, L 8 to 20.2 um),} 0 -235 0 0 0.22 0.22 {}
T {where L no longer lowers gds. Alone it moves about 17000 ppm/V from 0.5 to 3.0 V at 114 nA, so R4 degenerates it.} 0 -219 0 0 0.22 0.22 {}
T {R4 unit of 0.35 x 1 um (about 8 kohm with its heads, under 1 mV at 114 nA): the core is flat to first order, so the branch trims almost no slope.} 0 -203 0 0 0.22 0.22 {}
T {A longer unit adds a tilt that grows at ss_cold, where the cascoded design is already worst.} 0 -187 0 0 0.22 0.22 {}
T {L 20 because a shorter channel multiplies impact ionization: at ff 125 C and 4.5 V across it,} 2100 -215 0 0 0.22 0.22 {}
T {a W 10 L 2 device adds 2 uA to its drain and W 20 L 4 adds 20 nA, against 7 nA at L 20.} 2100 -199 0 0 0.22 0.22 {}
T {W 40 keeps its V_DSsat at 0.34 to 0.41 V over the corners and its gate near 2.4 pF on pcas.} 2100 -183 0 0 0.22 0.22 {}
T {leg switches} 1300 -120 0 0 0.4 0.4 {}
T {no DC current, L 1 keeps leakage into pbias low} 680 -60 0 0 0.2 0.2 {}
T {no DC current, L 1 keeps leakage low} 1120 -60 0 0 0.2 0.2 {}
T {NAND at minimum size, it drives one switch gate} 260 575 0 0 0.2 0.2 {}
T {break-before-make drive} -400 780 0 0 0.4 0.4 {}
T {Each switch turns on only after the other one's gate has been high for two slow inverter delays.} -400 830 0 0 0.22 0.22 {}
T {Both inputs low (shifter mid-transition or vccd off) leaves both switches off.} -400 855 0 0 0.22 0.22 {}
T {L 4 slows the feedback so a switch is fully off before the other one turns on} 680 745 0 0 0.2 0.2 {}
T {same sizes as the pass side} 1880 745 0 0 0.2 0.2 {}
N -400 -600 2800 -600 {lab=vdd}
N -400 720 2800 720 {lab=vss}
N -360 -600 -360 120 {lab=vdd}
N -360 120 2400 120 {lab=vdd}
N 20 -500 20 -600 {lab=vdd}
N 0 -470 -20 -470 {lab=vdd}
N -20 -470 -20 -600 {lab=vdd}
N 20 -350 40 -350 {lab=vdd}
N 40 -350 40 -600 {lab=vdd}
N 20 -440 20 -380 {lab=source_base[27:0]}
N 20 -320 20 -250 {lab=summed}
N 320 -500 320 -600 {lab=vdd}
N 300 -470 280 -470 {lab=vdd}
N 280 -470 280 -600 {lab=vdd}
N 320 -350 340 -350 {lab=vdd}
N 340 -350 340 -600 {lab=vdd}
N 320 -440 320 -380 {lab=source_1}
N 320 -320 320 -250 {lab=summed}
N 280 -350 240 -350 {lab=leg_gate[0]}
N 240 -350 240 -300 {lab=leg_gate[0]}
N 620 -500 620 -600 {lab=vdd}
N 600 -470 580 -470 {lab=vdd}
N 580 -470 580 -600 {lab=vdd}
N 620 -350 640 -350 {lab=vdd}
N 640 -350 640 -600 {lab=vdd}
N 620 -440 620 -380 {lab=source_2[1:0]}
N 620 -320 620 -250 {lab=summed}
N 580 -350 540 -350 {lab=leg_gate[1]}
N 540 -350 540 -300 {lab=leg_gate[1]}
N 920 -500 920 -600 {lab=vdd}
N 900 -470 880 -470 {lab=vdd}
N 880 -470 880 -600 {lab=vdd}
N 920 -350 940 -350 {lab=vdd}
N 940 -350 940 -600 {lab=vdd}
N 920 -440 920 -380 {lab=source_4[3:0]}
N 920 -320 920 -250 {lab=summed}
N 880 -350 840 -350 {lab=leg_gate[2]}
N 840 -350 840 -300 {lab=leg_gate[2]}
N 1220 -500 1220 -600 {lab=vdd}
N 1200 -470 1180 -470 {lab=vdd}
N 1180 -470 1180 -600 {lab=vdd}
N 1220 -350 1240 -350 {lab=vdd}
N 1240 -350 1240 -600 {lab=vdd}
N 1220 -440 1220 -380 {lab=source_8[7:0]}
N 1220 -320 1220 -250 {lab=summed}
N 1180 -350 1140 -350 {lab=leg_gate[3]}
N 1140 -350 1140 -300 {lab=leg_gate[3]}
N 1520 -500 1520 -600 {lab=vdd}
N 1500 -470 1480 -470 {lab=vdd}
N 1480 -470 1480 -600 {lab=vdd}
N 1520 -350 1540 -350 {lab=vdd}
N 1540 -350 1540 -600 {lab=vdd}
N 1520 -440 1520 -380 {lab=source_16[15:0]}
N 1520 -320 1520 -250 {lab=summed}
N 1480 -350 1440 -350 {lab=leg_gate[4]}
N 1440 -350 1440 -300 {lab=leg_gate[4]}
N -400 -350 -300 -350 {lab=pbias}
N -300 -350 -20 -350 {lab=pbias}
N 20 -250 320 -250 {lab=summed}
N 320 -250 620 -250 {lab=summed}
N 620 -250 920 -250 {lab=summed}
N 920 -250 1220 -250 {lab=summed}
N 1220 -250 1520 -250 {lab=summed}
N 1520 -250 2020 -250 {lab=summed}
N 2020 -250 2020 -180 {lab=summed}
N -400 -560 1940 -560 {lab=pcas}
N 1940 -560 1940 -150 {lab=pcas}
N 1940 -150 1980 -150 {lab=pcas}
N 2020 -120 2800 -120 {lab=drain}
N 2020 -150 2040 -150 {lab=vdd}
N 2040 -150 2040 -600 {lab=vdd}
N -300 -350 -300 -140 {lab=pbias}
N -300 -140 580 -140 {lab=pbias}
N 580 -140 580 -110 {lab=pbias}
N 580 -80 600 -80 {lab=vdd}
N 600 -80 600 120 {lab=vdd}
N 1020 -110 1020 -140 {lab=vdd}
N 1020 -140 1100 -140 {lab=vdd}
N 1100 -140 1100 120 {lab=vdd}
N 1020 -80 1040 -80 {lab=vdd}
N 1040 -80 1100 -80 {lab=vdd}
N 580 -50 580 -20 {lab=leg_gate[4:0]}
N 580 -20 1020 -20 {lab=leg_gate[4:0]}
N 1020 -20 1020 -50 {lab=leg_gate[4:0]}
N 220 220 220 120 {lab=vdd}
N 220 250 240 250 {lab=vdd}
N 240 250 240 120 {lab=vdd}
N 470 220 470 120 {lab=vdd}
N 470 250 490 250 {lab=vdd}
N 490 250 490 120 {lab=vdd}
N 220 400 240 400 {lab=vss}
N 240 400 240 720 {lab=vss}
N 220 520 240 520 {lab=vss}
N 240 520 240 720 {lab=vss}
N 220 550 220 720 {lab=vss}
N 220 280 220 320 {lab=pass_gate[4:0]}
N 220 320 470 320 {lab=pass_gate[4:0]}
N 470 320 470 280 {lab=pass_gate[4:0]}
N 220 320 220 370 {lab=pass_gate[4:0]}
N 220 430 220 490 {lab=pass_stack[4:0]}
N 180 250 140 250 {lab=trim_hv[4:0]}
N 140 250 140 400 {lab=trim_hv[4:0]}
N 140 400 180 400 {lab=trim_hv[4:0]}
N 180 520 100 520 {lab=pullup_delayed[4:0]}
N 100 520 100 180 {lab=pullup_delayed[4:0]}
N 100 180 390 180 {lab=pullup_delayed[4:0]}
N 390 180 390 250 {lab=pullup_delayed[4:0]}
N 390 250 430 250 {lab=pullup_delayed[4:0]}
N 740 220 740 120 {lab=vdd}
N 740 250 760 250 {lab=vdd}
N 760 250 760 120 {lab=vdd}
N 740 430 740 720 {lab=vss}
N 740 400 760 400 {lab=vss}
N 760 400 760 720 {lab=vss}
N 700 250 660 250 {lab=pass_gate[4:0]}
N 660 250 660 320 {lab=pass_gate[4:0]}
N 660 320 660 400 {lab=pass_gate[4:0]}
N 660 400 700 400 {lab=pass_gate[4:0]}
N 740 280 740 320 {lab=pass_delay_mid[4:0]}
N 740 320 740 370 {lab=pass_delay_mid[4:0]}
N 1020 220 1020 120 {lab=vdd}
N 1020 250 1040 250 {lab=vdd}
N 1040 250 1040 120 {lab=vdd}
N 1020 430 1020 720 {lab=vss}
N 1020 400 1040 400 {lab=vss}
N 1040 400 1040 720 {lab=vss}
N 980 250 940 250 {lab=pass_delay_mid[4:0]}
N 940 250 940 320 {lab=pass_delay_mid[4:0]}
N 940 320 940 400 {lab=pass_delay_mid[4:0]}
N 940 400 980 400 {lab=pass_delay_mid[4:0]}
N 1020 280 1020 320 {lab=pass_delayed[4:0]}
N 1020 320 1020 370 {lab=pass_delayed[4:0]}
N 470 320 550 320 {lab=pass_gate[4:0]}
N 550 320 660 320 {lab=pass_gate[4:0]}
N 740 320 940 320 {lab=pass_delay_mid[4:0]}
N 1420 220 1420 120 {lab=vdd}
N 1420 250 1440 250 {lab=vdd}
N 1440 250 1440 120 {lab=vdd}
N 1670 220 1670 120 {lab=vdd}
N 1670 250 1690 250 {lab=vdd}
N 1690 250 1690 120 {lab=vdd}
N 1420 400 1440 400 {lab=vss}
N 1440 400 1440 720 {lab=vss}
N 1420 520 1440 520 {lab=vss}
N 1440 520 1440 720 {lab=vss}
N 1420 550 1420 720 {lab=vss}
N 1420 280 1420 320 {lab=pullup_gate[4:0]}
N 1420 320 1670 320 {lab=pullup_gate[4:0]}
N 1670 320 1670 280 {lab=pullup_gate[4:0]}
N 1420 320 1420 370 {lab=pullup_gate[4:0]}
N 1420 430 1420 490 {lab=pullup_stack[4:0]}
N 1380 250 1340 250 {lab=trim_hv_b[4:0]}
N 1340 250 1340 400 {lab=trim_hv_b[4:0]}
N 1340 400 1380 400 {lab=trim_hv_b[4:0]}
N 1380 520 1300 520 {lab=pass_delayed[4:0]}
N 1300 520 1300 180 {lab=pass_delayed[4:0]}
N 1300 180 1590 180 {lab=pass_delayed[4:0]}
N 1590 180 1590 250 {lab=pass_delayed[4:0]}
N 1590 250 1630 250 {lab=pass_delayed[4:0]}
N 1940 220 1940 120 {lab=vdd}
N 1940 250 1960 250 {lab=vdd}
N 1960 250 1960 120 {lab=vdd}
N 1940 430 1940 720 {lab=vss}
N 1940 400 1960 400 {lab=vss}
N 1960 400 1960 720 {lab=vss}
N 1900 250 1860 250 {lab=pullup_gate[4:0]}
N 1860 250 1860 320 {lab=pullup_gate[4:0]}
N 1860 320 1860 400 {lab=pullup_gate[4:0]}
N 1860 400 1900 400 {lab=pullup_gate[4:0]}
N 1940 280 1940 320 {lab=pullup_delay_mid[4:0]}
N 1940 320 1940 370 {lab=pullup_delay_mid[4:0]}
N 2220 220 2220 120 {lab=vdd}
N 2220 250 2240 250 {lab=vdd}
N 2240 250 2240 120 {lab=vdd}
N 2220 430 2220 720 {lab=vss}
N 2220 400 2240 400 {lab=vss}
N 2240 400 2240 720 {lab=vss}
N 2180 250 2140 250 {lab=pullup_delay_mid[4:0]}
N 2140 250 2140 320 {lab=pullup_delay_mid[4:0]}
N 2140 320 2140 400 {lab=pullup_delay_mid[4:0]}
N 2140 400 2180 400 {lab=pullup_delay_mid[4:0]}
N 2220 280 2220 320 {lab=pullup_delayed[4:0]}
N 2220 320 2220 370 {lab=pullup_delayed[4:0]}
N 1670 320 1750 320 {lab=pullup_gate[4:0]}
N 1750 320 1860 320 {lab=pullup_gate[4:0]}
N 1940 320 2140 320 {lab=pullup_delay_mid[4:0]}
N 550 320 550 -80 {lab=pass_gate[4:0]}
N 550 -80 540 -80 {lab=pass_gate[4:0]}
N 1750 320 1750 -160 {lab=pullup_gate[4:0]}
N 1750 -160 940 -160 {lab=pullup_gate[4:0]}
N 940 -160 940 -80 {lab=pullup_gate[4:0]}
N 940 -80 980 -80 {lab=pullup_gate[4:0]}
N -400 250 140 250 {lab=trim_hv[4:0]}
N -400 160 1340 160 {lab=trim_hv_b[4:0]}
N 1340 160 1340 250 {lab=trim_hv_b[4:0]}
N 1020 320 1080 320 {lab=pass_delayed[4:0]}
N 1080 320 1080 620 {lab=pass_delayed[4:0]}
N 1080 620 1300 620 {lab=pass_delayed[4:0]}
N 1300 620 1300 520 {lab=pass_delayed[4:0]}
N 2220 320 2280 320 {lab=pullup_delayed[4:0]}
N 2280 320 2280 660 {lab=pullup_delayed[4:0]}
N 2280 660 100 660 {lab=pullup_delayed[4:0]}
N 100 660 100 520 {lab=pullup_delayed[4:0]}
C {devices/iopin.sym} -400 -600 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 720 0 1 {name=p1 lab=vss}
C {devices/ipin.sym} -400 -350 0 0 {name=p2 lab=pbias}
C {devices/ipin.sym} -400 -560 0 0 {name=p6 lab=pcas}
C {devices/ipin.sym} -400 250 0 0 {name=p3 lab=trim_hv[4:0]}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=trim_hv_b[4:0]}
C {devices/iopin.sym} 2800 -120 0 0 {name=p5 lab=drain}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 -470 0 0 {name=RBASE[27:0] L=1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -350 0 0 {name=UBASE[27:0] W=1 L=20 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 320 -470 0 0 {name=R1 L=1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -350 0 0 {name=U1 W=1 L=20 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 620 -470 0 0 {name=R2[1:0] L=1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -350 0 0 {name=U2[1:0] W=1 L=20 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 920 -470 0 0 {name=R4[3:0] L=1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -350 0 0 {name=U4[3:0] W=1 L=20 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1220 -470 0 0 {name=R8[7:0] L=1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -350 0 0 {name=U8[7:0] W=1 L=20 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1520 -470 0 0 {name=R16[15:0] L=1 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -350 0 0 {name=U16[15:0] W=1 L=20 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 -150 0 0 {name=MCASCODE W=40 L=20 nf=1 mult=1 ad=11.6 pd=80.58 as=11.6 ps=80.58 nrd=0.0073 nrs=0.0073 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 560 -80 0 0 {name=MPASS[4:0] W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -80 0 0 {name=MPULLUP[4:0] W=1 L=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 250 0 0 {name=MPASS_NAND_P1[4:0] W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 450 250 0 0 {name=MPASS_NAND_P2[4:0] W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 400 0 0 {name=MPASS_NAND_N1[4:0] W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 520 0 0 {name=MPASS_NAND_N2[4:0] W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 720 250 0 0 {name=MPASS_DELAY_P1[4:0] W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 400 0 0 {name=MPASS_DELAY_N1[4:0] W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 250 0 0 {name=MPASS_DELAY_P2[4:0] W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 400 0 0 {name=MPASS_DELAY_N2[4:0] W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 250 0 0 {name=MPULLUP_NAND_P1[4:0] W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1650 250 0 0 {name=MPULLUP_NAND_P2[4:0] W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 400 0 0 {name=MPULLUP_NAND_N1[4:0] W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 520 0 0 {name=MPULLUP_NAND_N2[4:0] W=1 L=0.5 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1920 250 0 0 {name=MPULLUP_DELAY_P1[4:0] W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1920 400 0 0 {name=MPULLUP_DELAY_N1[4:0] W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 250 0 0 {name=MPULLUP_DELAY_P2[4:0] W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 400 0 0 {name=MPULLUP_DELAY_N2[4:0] W=1 L=4 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_wire.sym} 20 -410 0 0 {name=l1 lab=source_base[27:0]}
C {devices/lab_wire.sym} 320 -410 0 0 {name=l2 lab=source_1}
C {devices/lab_wire.sym} 240 -300 0 0 {name=l3 lab=leg_gate[0]}
C {devices/lab_wire.sym} 620 -410 0 0 {name=l4 lab=source_2[1:0]}
C {devices/lab_wire.sym} 540 -300 0 0 {name=l5 lab=leg_gate[1]}
C {devices/lab_wire.sym} 920 -410 0 0 {name=l6 lab=source_4[3:0]}
C {devices/lab_wire.sym} 840 -300 0 0 {name=l7 lab=leg_gate[2]}
C {devices/lab_wire.sym} 1220 -410 0 0 {name=l8 lab=source_8[7:0]}
C {devices/lab_wire.sym} 1140 -300 0 0 {name=l9 lab=leg_gate[3]}
C {devices/lab_wire.sym} 1520 -410 0 0 {name=l10 lab=source_16[15:0]}
C {devices/lab_wire.sym} 1440 -300 0 0 {name=l11 lab=leg_gate[4]}
C {devices/lab_wire.sym} 1750 -250 0 0 {name=l12 lab=summed}
C {devices/lab_wire.sym} 800 -20 0 0 {name=l13 lab=leg_gate[4:0]}
C {devices/lab_wire.sym} 220 460 0 0 {name=l14 lab=pass_stack[4:0]}
C {devices/lab_wire.sym} 870 320 0 0 {name=l15 lab=pass_delay_mid[4:0]}
C {devices/lab_wire.sym} 600 320 0 0 {name=l16 lab=pass_gate[4:0]}
C {devices/lab_wire.sym} 1420 460 0 0 {name=l17 lab=pullup_stack[4:0]}
C {devices/lab_wire.sym} 2070 320 0 0 {name=l18 lab=pullup_delay_mid[4:0]}
C {devices/lab_wire.sym} 1800 320 0 0 {name=l19 lab=pullup_gate[4:0]}
C {devices/lab_wire.sym} 1220 620 0 0 {name=l20 lab=pass_delayed[4:0]}
C {devices/lab_wire.sym} 2020 660 0 0 {name=l21 lab=pullup_delayed[4:0]}
