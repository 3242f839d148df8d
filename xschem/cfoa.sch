v {xschem version=3.4.8RC file_version=1.3
* ----------------------------------------------------------------------------
* cfoa.sch    Class-AB current-feedback op-amp
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {cfoa    class-AB current-feedback op-amp} -1100 -620 0 0 0.6 0.6 {}
T {Y-X follower} -1020 -530 0 0 0.4 0.4 {}
T {X stage and cascode mirrors, 5/3 into Z} -440 -530 0 0 0.4 0.4 {}
T {Z-W follower} 240 -530 0 0 0.4 0.4 {}
T {Every follower device sits in a well of its own, tied to its source. The isolated p-wells have no isolbox
symbol, because Magic extracts none and the layout would not match. Their junction loads are in
spice/wireloads.txt. Junction areas (as, ad, ps, pd) follow the kit's finger formulas.} -1100 510 0 0 0.3 0.3 {}

N -1100 -460 -940 -460 {lab=VDD}
N -940 -460 -720 -460 {lab=VDD}
N -720 -460 -420 -460 {lab=VDD}
N -420 -460 -340 -460 {lab=VDD}
N -340 -460 -40 -460 {lab=VDD}
N -40 -460 40 -460 {lab=VDD}
N 40 -460 320 -460 {lab=VDD}
N 320 -460 540 -460 {lab=VDD}
N 540 -460 820 -460 {lab=VDD}
N -1100 460 -940 460 {lab=VSS}
N -940 460 -720 460 {lab=VSS}
N -720 460 -420 460 {lab=VSS}
N -420 460 -340 460 {lab=VSS}
N -340 460 -40 460 {lab=VSS}
N -40 460 40 460 {lab=VSS}
N 40 460 320 460 {lab=VSS}
N 320 460 540 460 {lab=VSS}
N 540 460 820 460 {lab=VSS}

N -1100 0 -1020 0 {lab=Y}
N -1020 -170 -1020 0 {lab=Y}
N -1020 0 -1020 170 {lab=Y}
N -1020 -170 -980 -170 {lab=Y}
N -1020 170 -760 170 {lab=Y}
N -1040 -380 -980 -380 {lab=VBP}
N -940 -460 -940 -410 {lab=VDD}
N -940 -410 -940 -380 {lab=VDD}
N -940 -350 -940 -250 {lab=A1}
N -940 -250 -940 -200 {lab=A1}
N -940 -200 -940 -170 {lab=A1}
N -940 -140 -940 460 {lab=VSS}
N -940 -250 -820 -250 {lab=A1}
N -820 -250 -440 -250 {lab=A1}
N -440 -250 -440 -70 {lab=A1}
N -440 -70 -380 -70 {lab=A1}
N -720 -460 -720 140 {lab=VDD}
N -720 170 -720 200 {lab=B1}
N -720 200 -720 250 {lab=B1}
N -720 250 -720 350 {lab=B1}
N -720 380 -720 410 {lab=VSS}
N -720 410 -720 460 {lab=VSS}
N -820 380 -760 380 {lab=VBN}
N -720 250 -560 250 {lab=B1}
N -560 250 -440 250 {lab=B1}
N -440 250 -440 70 {lab=B1}
N -440 70 -380 70 {lab=B1}

N -340 -460 -340 -410 {lab=VDD}
N -340 -410 -340 -380 {lab=VDD}
N -340 -350 -340 -320 {lab=PA}
N -340 -290 -420 -290 {lab=VDD}
N -420 -290 -420 -460 {lab=VDD}
N -300 -290 -280 -290 {lab=VBPC}
N -340 -260 -340 -230 {lab=DP}
N -340 -230 -340 -100 {lab=DP}
N -340 -230 -260 -230 {lab=DP}
N -260 -230 -180 -230 {lab=DP}
N -180 -230 -180 -380 {lab=DP}
N -300 -380 -180 -380 {lab=DP}
N -180 -380 -80 -380 {lab=DP}
N -340 -70 -340 -40 {lab=X}
N -340 -40 -340 0 {lab=X}
N -340 0 -340 40 {lab=X}
N -340 40 -340 70 {lab=X}
N -340 0 -240 0 {lab=X}
N -340 100 -340 230 {lab=DN}
N -340 230 -340 260 {lab=DN}
N -340 230 -260 230 {lab=DN}
N -260 230 -180 230 {lab=DN}
N -180 230 -180 380 {lab=DN}
N -300 380 -180 380 {lab=DN}
N -180 380 -80 380 {lab=DN}
N -340 320 -340 350 {lab=NA}
N -340 290 -420 290 {lab=VSS}
N -420 290 -420 460 {lab=VSS}
N -300 290 -280 290 {lab=VBNC}
N -340 380 -340 410 {lab=VSS}
N -340 410 -340 460 {lab=VSS}

N -40 -460 -40 -410 {lab=VDD}
N -40 -410 -40 -380 {lab=VDD}
N -40 -350 -40 -320 {lab=PB}
N -40 -290 40 -290 {lab=VDD}
N 40 -290 40 -460 {lab=VDD}
N -110 -290 -80 -290 {lab=VBPC}
N -40 -260 -40 0 {lab=Z}
N -40 0 -40 260 {lab=Z}
N -40 320 -40 350 {lab=NB}
N -40 290 40 290 {lab=VSS}
N 40 290 40 460 {lab=VSS}
N -110 290 -80 290 {lab=VBNC}
N -40 380 -40 410 {lab=VSS}
N -40 410 -40 460 {lab=VSS}
N -40 0 100 0 {lab=Z}
N 100 0 240 0 {lab=Z}
N 100 0 100 40 {lab=Z}

N 240 -380 280 -380 {lab=VBP}
N 240 -170 240 0 {lab=Z}
N 240 0 240 170 {lab=Z}
N 240 -170 280 -170 {lab=Z}
N 240 170 500 170 {lab=Z}
N 320 -460 320 -410 {lab=VDD}
N 320 -410 320 -380 {lab=VDD}
N 320 -350 320 -250 {lab=A2}
N 320 -250 320 -200 {lab=A2}
N 320 -200 320 -170 {lab=A2}
N 320 -140 320 460 {lab=VSS}
N 320 -250 440 -250 {lab=A2}
N 440 -250 740 -250 {lab=A2}
N 740 -250 740 -70 {lab=A2}
N 740 -70 780 -70 {lab=A2}
N 540 -460 540 140 {lab=VDD}
N 540 170 540 200 {lab=B2}
N 540 200 540 250 {lab=B2}
N 540 250 540 350 {lab=B2}
N 540 380 540 410 {lab=VSS}
N 540 410 540 460 {lab=VSS}
N 460 380 500 380 {lab=VBN}
N 540 250 640 250 {lab=B2}
N 640 250 740 250 {lab=B2}
N 740 250 740 70 {lab=B2}
N 740 70 780 70 {lab=B2}

N 820 -460 820 -100 {lab=VDD}
N 820 -70 820 -40 {lab=W}
N 820 -40 820 0 {lab=W}
N 820 0 820 40 {lab=W}
N 820 40 820 70 {lab=W}
N 820 0 960 0 {lab=W}
N 820 100 820 460 {lab=VSS}

C {ipin.sym} -1100 0 0 0 {name=p1 lab=Y}
C {iopin.sym} -240 0 0 0 {name=p2 lab=X}
C {iopin.sym} 100 40 0 0 {name=p3 lab=Z}
C {opin.sym} 960 0 0 0 {name=p4 lab=W}
C {ipin.sym} -820 380 0 0 {name=p5 lab=VBN}
C {ipin.sym} -1040 -380 0 0 {name=p6 lab=VBP}
C {ipin.sym} -280 290 0 1 {name=p7 lab=VBNC}
C {ipin.sym} -280 -290 0 1 {name=p8 lab=VBPC}
C {iopin.sym} -1100 -460 0 1 {name=p9 lab=VDD}
C {iopin.sym} -1100 460 0 1 {name=p10 lab=VSS}

C {sg13g2_pr/sg13_hv_pmos.sym} -960 -380 0 0 {name=MP1S model=sg13_hv_pmos spiceprefix=X w=20u l=2u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 -170 0 0 {name=MP1 model=sg13_hv_pmos spiceprefix=X w=85u l=1u ng=10 m=1 as=18.7p ad=16.15p ps=106.4u pd=88.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -740 170 0 0 {name=MN2 model=sg13_hv_nmos spiceprefix=X w=20u l=1u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -740 380 0 0 {name=MN2S model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 -70 0 0 {name=MN3 model=sg13_hv_nmos spiceprefix=X w=30u l=1u ng=6 m=1 as=7.2p ad=5.7p ps=42.88u pd=32.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -360 70 0 0 {name=MP4 model=sg13_hv_pmos spiceprefix=X w=127.5u l=1u ng=15 m=1 as=25.5p ad=25.5p ps=142u pd=142u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 -380 0 1 {name=MPM1 model=sg13_hv_pmos spiceprefix=X w=60u l=2u ng=6 m=1 as=14.4p ad=11.4p ps=82.88u pd=62.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -320 -290 0 1 {name=MPC1 model=sg13_hv_pmos spiceprefix=X w=60u l=2u ng=6 m=1 as=14.4p ad=11.4p ps=82.88u pd=62.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -380 0 0 {name=MPM2 model=sg13_hv_pmos spiceprefix=X w=100u l=2u ng=10 m=1 as=22p ad=19p ps=124.4u pd=103.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -290 0 0 {name=MPC2 model=sg13_hv_pmos spiceprefix=X w=100u l=2u ng=10 m=1 as=22p ad=19p ps=124.4u pd=103.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 380 0 1 {name=MNM1 model=sg13_hv_nmos spiceprefix=X w=15u l=2u ng=3 m=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -320 290 0 1 {name=MNC1 model=sg13_hv_nmos spiceprefix=X w=15u l=2u ng=3 m=1 as=3.6p ad=3.6p ps=21.44u pd=21.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 380 0 0 {name=MNM2 model=sg13_hv_nmos spiceprefix=X w=25u l=2u ng=5 m=1 as=5.5p ad=5.5p ps=32.2u pd=32.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 290 0 0 {name=MNC2 model=sg13_hv_nmos spiceprefix=X w=25u l=2u ng=5 m=1 as=5.5p ad=5.5p ps=32.2u pd=32.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -380 0 0 {name=MP5S model=sg13_hv_pmos spiceprefix=X w=20u l=2u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -170 0 0 {name=MP5 model=sg13_hv_pmos spiceprefix=X w=85u l=1u ng=10 m=1 as=18.7p ad=16.15p ps=106.4u pd=88.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 170 0 0 {name=MN6 model=sg13_hv_nmos spiceprefix=X w=20u l=1u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 380 0 0 {name=MN6S model=sg13_hv_nmos spiceprefix=X w=10u l=2u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -70 0 0 {name=MN7 model=sg13_hv_nmos spiceprefix=X w=100u l=1u ng=20 m=1 as=20.5p ad=19p ps=118.2u pd=107.6u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 70 0 0 {name=MP8 model=sg13_hv_pmos spiceprefix=X w=425u l=1u ng=50 m=1 as=83.3p ad=80.75p ps=461.6u pd=444u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd"}

C {lab_wire.sym} -820 -250 0 0 {name=l1 lab=A1}
C {lab_wire.sym} -560 250 0 0 {name=l2 lab=B1}
C {lab_wire.sym} -260 -230 0 0 {name=l3 lab=DP}
C {lab_wire.sym} -260 230 0 0 {name=l4 lab=DN}
C {lab_pin.sym} -340 -335 0 1 {name=l5 lab=PA}
C {lab_pin.sym} -40 -335 0 0 {name=l6 lab=PB}
C {lab_pin.sym} -340 335 0 1 {name=l7 lab=NA}
C {lab_pin.sym} -40 335 0 0 {name=l8 lab=NB}
C {lab_wire.sym} 440 -250 0 0 {name=l9 lab=A2}
C {lab_wire.sym} 640 250 0 0 {name=l10 lab=B2}
C {lab_pin.sym} -110 -290 0 0 {name=l11 lab=VBPC}
C {lab_pin.sym} -110 290 0 0 {name=l12 lab=VBNC}
C {lab_pin.sym} 240 -380 0 0 {name=l13 lab=VBP}
C {lab_pin.sym} 460 380 0 0 {name=l14 lab=VBN}

T {P shifter source,
unit 10 uA} -865 -407 0 0 0.2 0.2 {}
T {P shifter, follower_trim
trims the X-Y offset} -865 -197 0 0 0.2 0.2 {}
T {N shifter,
isolated p-well} -645 143 0 0 0.2 0.2 {}
T {N shifter sink,
unit 10 uA} -645 353 0 0 0.2 0.2 {}
T {1.5x MN2 sets 15 uA
in the X stage} -265 -97 0 0 0.2 0.2 {}
T {1.5x MP1 sets 15 uA
in the X stage} -265 43 0 0 0.2 0.2 {}
T {input, Vsg leaves MN3
headroom at ss, 3.0 V} -435 -407 0 1 0.2 0.2 {}
T {input cascode} -435 -317 0 1 0.2 0.2 {}
T {5/3 copy restores
the summer gain} 55 -407 0 0 0.2 0.2 {}
T {output cascode} 55 -317 0 0 0.2 0.2 {}
T {input cascode} -435 263 0 1 0.2 0.2 {}
T {input, Vgs leaves MP4
headroom at ss, 3.0 V} -435 353 0 1 0.2 0.2 {}
T {output cascode} 55 263 0 0 0.2 0.2 {}
T {5/3 copy restores
the summer gain} 55 353 0 0 0.2 0.2 {}
T {P shifter source,
unit 10 uA} 395 -407 0 0 0.2 0.2 {}
T {as MP1} 395 -197 0 0 0.2 0.2 {}
T {as MN2,
isolated p-well} 615 143 0 0 0.2 0.2 {}
T {N shifter sink,
unit 10 uA} 615 353 0 0 0.2 0.2 {}
T {5x MN6 sets 50 uA
in the W stage} 895 -97 0 0 0.2 0.2 {}
T {5x MP5 sets 50 uA
in the W stage} 895 43 0 0 0.2 0.2 {}
