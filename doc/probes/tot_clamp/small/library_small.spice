* probe library: the small channel's bias, servo and comparator at 895883a around each input stage

.subckt probe_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XN y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
.ends
.subckt probe_nand a b y vdd vss
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XN1 y a m vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XN2 m b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends
.subckt probe_nor3 a b c y vdd vss
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
XP2 n b m vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
XP3 y c n vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
XN1 y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XN2 y b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XN3 y c vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
.ends
.subckt probe_nor a b y vdd vss
XP1 m a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XP2 y b m vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XN1 y a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
XN2 y b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
.ends

.subckt probe_sipm anode trig k n=1 cells=68 cd=47.6f rq=400k cq=20f rs=1k latch=20u
Cdi k di {max(cells-n, 1e-3)*cd}
Rqi di anode {rq/max(cells-n, 1e-3)}
Cqi di anode {max(cells-n, 1e-3)*cq}
Cdf k df {n*cd}
Rqf df anode {rq/n}
Cqf df anode {n*cq}
Sav k sa ctl 0 avalanche
Rav sa sb {rs/n}
Vbd sb df 1
Bctl ctl 0 V = v(k) - v(df) - 1 + v(trig)
.model avalanche sw vt={(0.6 + rs*latch)/2} vh={(0.6 - rs*latch)/2} ron=1 roff=1e13
.ends
.subckt sfs_bias ibias en en_b ptail pservo ntot vdd vss
XB0 ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=22.32 L=4.00 nf=4
XB1 b1 ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=22.32 L=4.00 nf=4
XSE ptail en b1 vss sky130_fd_pr__nfet_01v8 W=2.00 L=0.15 nf=1
XSP ptail en vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XB2 ptail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt W=7.96 L=0.50 nf=4
XB3 pservo ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=4.46 L=4.00 nf=1
XB4 pservo pservo vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5.46 L=1.00 nf=3
XB5 ptot ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=2.23 L=4.00 nf=1
XB6 ptot ptot vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.58 L=1.00 nf=1
XB7 ntot ptot vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.58 L=1.00 nf=1
XB8 ntot ntot vss vss sky130_fd_pr__nfet_01v8_lvt W=9.18 L=4.00 nf=9
.ends
.subckt sfs_servo plus minus gate pservo vdd vss
XT tail pservo vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5.46 L=1.00 nf=3
XP1 a plus tail vdd sky130_fd_pr__pfet_01v8_lvt W=4.04 L=1.00 nf=2
XP2 b minus tail vdd sky130_fd_pr__pfet_01v8_lvt W=4.04 L=1.00 nf=2
XNA a a vss vss sky130_fd_pr__nfet_01v8 W=3.13 L=4.00 nf=1
XNB b b vss vss sky130_fd_pr__nfet_01v8 W=3.13 L=4.00 nf=1
XNC y b vss vss sky130_fd_pr__nfet_01v8 W=3.13 L=4.00 nf=1
XNF gate a vss vss sky130_fd_pr__nfet_01v8 W=3.13 L=4.00 nf=1
XPD y y vdd vdd sky130_fd_pr__pfet_01v8_lvt W=22.36 L=4.00 nf=4
XPE gate y vdd vdd sky130_fd_pr__pfet_01v8_lvt W=22.36 L=4.00 nf=4
XCC gate vss sky130_fd_pr__cap_mim_m3_1 W=22.20 L=22.20
.ends
.subckt sfs_comparator inp inn out en_b ptail vdd vss
XT1 tail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt W=35.82 L=0.50 nf=18
XT2 tail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt W=35.82 L=0.50 nf=18
XT3 tail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt W=35.82 L=0.50 nf=18
XT4 tail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt W=35.82 L=0.50 nf=18
XMA1 pa inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=20.40 L=0.35 nf=10
XMB1 pb inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=20.40 L=0.35 nf=10
XMA2 pa inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=20.40 L=0.35 nf=10
XMB2 pb inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=20.40 L=0.35 nf=10
XMA3 pa inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=20.40 L=0.35 nf=10
XMB3 pb inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=20.40 L=0.35 nf=10
XMA4 pa inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=20.40 L=0.35 nf=10
XMB4 pb inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=20.40 L=0.35 nf=10
XLA pa pa vss vss sky130_fd_pr__nfet_01v8_lvt W=60.00 L=0.50 nf=30
XLB pb pb vss vss sky130_fd_pr__nfet_01v8_lvt W=60.00 L=0.50 nf=30
XCA pa pb vss vss sky130_fd_pr__nfet_01v8_lvt W=45.08 L=0.50 nf=23
XCB pb pa vss vss sky130_fd_pr__nfet_01v8_lvt W=45.08 L=0.50 nf=23
XGA qa pa vss vss sky130_fd_pr__nfet_01v8_lvt W=42.00 L=0.50 nf=21
XGB qb pb vss vss sky130_fd_pr__nfet_01v8_lvt W=42.00 L=0.50 nf=21
XHA qa qa vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10.65 L=0.35 nf=5
XHB qb qb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10.65 L=0.35 nf=5
XXA qa qb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=13.32 L=0.35 nf=6
XXB qb qa vdd vdd sky130_fd_pr__pfet_01v8_lvt W=13.32 L=0.35 nf=6
XOA o1 qb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12.00 L=0.35 nf=6
XOB o2 qa vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12.00 L=0.35 nf=6
XOC o1 o1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2.01 L=0.50 nf=1
XOD o2 o1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2.01 L=0.50 nf=1
XOE o2 en_b vss vss sky130_fd_pr__nfet_01v8 W=1.00 L=0.15 nf=1
XNP1 n1 o2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.00 L=0.15 nf=1
XNP2 out en_b n1 vdd sky130_fd_pr__pfet_01v8 W=2.00 L=0.15 nf=1
XNN1 out o2 vss vss sky130_fd_pr__nfet_01v8 W=1.00 L=0.15 nf=1
XNN2 out en_b vss vss sky130_fd_pr__nfet_01v8 W=1.00 L=0.15 nf=1
.ends
.subckt sfs_comparator_blank inp inn out en_b blank ptail vdd vss
XT1 tail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt W=35.82 L=0.50 nf=18
XT2 tail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt W=35.82 L=0.50 nf=18
XT3 tail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt W=35.82 L=0.50 nf=18
XT4 tail ptail vdd vdd sky130_fd_pr__pfet_01v8_lvt W=35.82 L=0.50 nf=18
XMA1 pa inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=20.40 L=0.35 nf=10
XMB1 pb inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=20.40 L=0.35 nf=10
XMA2 pa inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=20.40 L=0.35 nf=10
XMB2 pb inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=20.40 L=0.35 nf=10
XMA3 pa inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=20.40 L=0.35 nf=10
XMB3 pb inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=20.40 L=0.35 nf=10
XMA4 pa inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=20.40 L=0.35 nf=10
XMB4 pb inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=20.40 L=0.35 nf=10
XLA pa pa vss vss sky130_fd_pr__nfet_01v8_lvt W=60.00 L=0.50 nf=30
XLB pb pb vss vss sky130_fd_pr__nfet_01v8_lvt W=60.00 L=0.50 nf=30
XCA pa pb vss vss sky130_fd_pr__nfet_01v8_lvt W=45.08 L=0.50 nf=23
XCB pb pa vss vss sky130_fd_pr__nfet_01v8_lvt W=45.08 L=0.50 nf=23
XGA qa pa vss vss sky130_fd_pr__nfet_01v8_lvt W=42.00 L=0.50 nf=21
XGB qb pb vss vss sky130_fd_pr__nfet_01v8_lvt W=42.00 L=0.50 nf=21
XHA qa qa vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10.65 L=0.35 nf=5
XHB qb qb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10.65 L=0.35 nf=5
XXA qa qb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=13.32 L=0.35 nf=6
XXB qb qa vdd vdd sky130_fd_pr__pfet_01v8_lvt W=13.32 L=0.35 nf=6
XOA o1 qb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12.00 L=0.35 nf=6
XOB o2 qa vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12.00 L=0.35 nf=6
XOC o1 o1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2.01 L=0.50 nf=1
XOD o2 o1 vss vss sky130_fd_pr__nfet_01v8_lvt W=2.01 L=0.50 nf=1
XOE o2 en_b vss vss sky130_fd_pr__nfet_01v8 W=1.00 L=0.15 nf=1
XNP1 n1 o2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.00 L=0.15 nf=1
XNP2 n2 en_b n1 vdd sky130_fd_pr__pfet_01v8 W=2.00 L=0.15 nf=1
XNN1 out o2 vss vss sky130_fd_pr__nfet_01v8 W=1.00 L=0.15 nf=1
XNN2 out en_b vss vss sky130_fd_pr__nfet_01v8 W=1.00 L=0.15 nf=1
XNP3 out blank n2 vdd sky130_fd_pr__pfet_01v8 W=2.00 L=0.15
XNN3 out blank vss vss sky130_fd_pr__nfet_01v8 W=1.00 L=0.15
.ends
.subckt probe_stage_v0 anode vth vbl en_tot en_tot_b out nbias ntot pservo vdd vss
xservo vbl anode gate pservo vdd vss sfs_servo
xrservo vbl vrep rgate pservo vdd vss sfs_servo
XF vdd gate anode vss sky130_fd_pr__nfet_01v8_lvt W=24.24 L=0.50 nf=12
XRF vdd rgate vrep vss sky130_fd_pr__nfet_01v8_lvt W=12.12 L=0.50 nf=6
XK kt nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=22.32 L=4.00 nf=4
XKS anode en_tot_b kt vss sky130_fd_pr__nfet_01v8 W=4.00 L=0.15 nf=2
XS ks ntot vss vss sky130_fd_pr__nfet_01v8_lvt W=1.00 L=4.00 nf=1
XSS anode en_tot ks vss sky130_fd_pr__nfet_01v8 W=4.00 L=0.15 nf=2
XRK rkt nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=11.16 L=4.00 nf=2
XRKS vrep en_tot_b rkt vss sky130_fd_pr__nfet_01v8 W=4.00 L=0.15 nf=2
XRS rks ntot vss vss sky130_fd_pr__nfet_01v8_lvt W=0.50 L=4.00 nf=1
XRSS vrep en_tot rks vss sky130_fd_pr__nfet_01v8 W=4.00 L=0.15 nf=2
XRT vrep vth vss sky130_fd_pr__res_xhigh_po_0p35 L=2.90
XCIN anode vss sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75
XCREF vth vss sky130_fd_pr__cap_mim_m3_1 W=22.20 L=22.20 m=2
Ithr 0 vth {ithr}
Iret vrep 0 {ithr}
.ends
.subckt probe_channel_v0 anode out en en_tot vbl ibias vdd vss
XIE1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIE2 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
XIT1 en_tot_b en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIT2 en_tot_b en_tot vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
xbias ibias en en_b ptail pservo ntot vdd vss sfs_bias
xinput anode vth vbl en_tot en_tot_b out ibias ntot pservo vdd vss probe_stage_v0
xcomp anode vth out en_b ptail vdd vss sfs_comparator
.ends

.subckt probe_stage_v1 anode vth vbl en_tot en_tot_b out nbias ntot pservo vdd vss
XMA sense en_tot_b anode vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMB sense en_tot fs vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xservo vbl sense gate pservo vdd vss sfs_servo
xrservo vbl vrep rgate pservo vdd vss sfs_servo
XFD fd en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2
XF fd gate anode vss sky130_fd_pr__nfet_01v8_lvt W=24.24 L=0.50 nf=12
XK kt nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=22.32 L=4.00 nf=4
XKS anode en_tot_b kt vss sky130_fd_pr__nfet_01v8 W=4.00 L=0.15 nf=2
XTF vdd gate fs vss sky130_fd_pr__nfet_01v8_lvt W=9.70 L=0.50 nf=5
XTK fs nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=8.93 L=4.00 nf=2
XS md ntot vss vss sky130_fd_pr__nfet_01v8_lvt W={wtot} L=4.00 nf=1
Vka anode sw 0
XSA sw tot_on md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XSB vdd tot_off md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XS1 sw s1 fs vss sky130_fd_pr__nfet_01v8 W={ws1} L=0.15
xg1 out en_tot tot_off vdd vss probe_nand
xg2 tot_off tot_on vdd vss probe_inv
xg3 en_tot_b tot_on s1 vdd vss probe_nor
XRF vdd rgate vrep vss sky130_fd_pr__nfet_01v8_lvt W=12.12 L=0.50 nf=6
XRK vrep nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=11.16 L=4.00 nf=2
XRT vrep vth vss sky130_fd_pr__res_xhigh_po_0p35 L=2.90
XCIN anode vss sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75
XCREF vth vss sky130_fd_pr__cap_mim_m3_1 W=22.20 L=22.20 m=2
Ithr 0 vth {ithr}
Iret vrep 0 {ithr}
.ends
.subckt probe_channel_v1 anode out en en_tot vbl ibias vdd vss
XIE1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIE2 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
XIT1 en_tot_b en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIT2 en_tot_b en_tot vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
xbias ibias en en_b ptail pservo ntot vdd vss sfs_bias
xinput anode vth vbl en_tot en_tot_b out ibias ntot pservo vdd vss probe_stage_v1
xcomp anode vth out en_b ptail vdd vss sfs_comparator
.ends

.subckt probe_stage_v2 anode vth vbl en_tot en_tot_b out nbias ntot pservo vdd vss
XMA sense sense_a anode vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMB sense sense_r vrep vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xservo vbl sense gate pservo vdd vss sfs_servo
xrservo vbl vrep rgate pservo vdd vss sfs_servo
XF vdd gate anode vss sky130_fd_pr__nfet_01v8_lvt W=24.24 L=0.50 nf=12
XK kt nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=22.32 L=4.00 nf=4
XKS anode en_tot_b kt vss sky130_fd_pr__nfet_01v8 W=4.00 L=0.15 nf=2
XP kp ntot vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L={lkeep} nf=1
XPS anode en_tot kp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XS md ntot vss vss sky130_fd_pr__nfet_01v8_lvt W={wtot} L=4.00 nf=1
Vka anode sw 0
XSA sw tot_on md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XSB vdd tot_off md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
xg1 out en_tot tot_off vdd vss probe_nand
xg2 tot_off tot_on vdd vss probe_inv
xg3 tot_on sense_a vdd vss probe_inv
xg4 sense_a sense_r vdd vss probe_inv
XRF vdd rgate vrep vss sky130_fd_pr__nfet_01v8_lvt W=12.12 L=0.50 nf=6
XRK rkt nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=11.16 L=4.00 nf=2
XRKS vrep en_tot_b rkt vss sky130_fd_pr__nfet_01v8 W=4.00 L=0.15 nf=2
XRP rkp ntot vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L={2 * lkeep} nf=1
XRPS vrep en_tot rkp vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XRT vrep vth vss sky130_fd_pr__res_xhigh_po_0p35 L=2.90
XCIN anode vss sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75
XCREF vth vss sky130_fd_pr__cap_mim_m3_1 W=22.20 L=22.20 m=2
Ithr 0 vth {ithr}
Iret vrep 0 {ithr}
.ends
.subckt probe_channel_v2 anode out en en_tot vbl ibias vdd vss
XIE1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIE2 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
XIT1 en_tot_b en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIT2 en_tot_b en_tot vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
xbias ibias en en_b ptail pservo ntot vdd vss sfs_bias
xinput anode vth vbl en_tot en_tot_b out ibias ntot pservo vdd vss probe_stage_v2
xcomp anode vth out en_b ptail vdd vss sfs_comparator
.ends

.subckt probe_stage_v3 anode vth vbl en_tot en_tot_b out blank nbias ntot pservo vdd vss
xservo vbl fs gate pservo vdd vss sfs_servo
xrservo vbl vrep rgate pservo vdd vss sfs_servo
XF vdd gate fs vss sky130_fd_pr__nfet_01v8_lvt W=24.24 L=0.50 nf=12
XK fs nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=22.32 L=4.00 nf=4
Vka anode sw 0
XST sw en_tot_b fs vss sky130_fd_pr__nfet_01v8_lvt W=8.00 L=0.15 nf=4
XS1 sw s1 fs vss sky130_fd_pr__nfet_01v8 W={ws1} L=0.15
XS md ntot vss vss sky130_fd_pr__nfet_01v8_lvt W={wtot} L=4.00 nf=1
XSA sw tot_on md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XSB vdd tot_off md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
xg1 out en_tot tot_off vdd vss probe_nand
xg2 tot_off tot_on vdd vss probe_inv
xg3 en_tot_b tot_on s1 vdd vss probe_nor
XQR q out vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XQC q pservo vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wq} L=1.00
XCQ q vss sky130_fd_pr__cap_mim_m3_1 W=6.00 L=6.00
xq1 q qb vdd vss probe_inv
xq2 qb q_ok vdd vss probe_inv
xq3 q_ok out en_tot_b blank vdd vss probe_nor3
XRF vdd rgate vrep vss sky130_fd_pr__nfet_01v8_lvt W=12.12 L=0.50 nf=6
XRK vrep nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=11.16 L=4.00 nf=2
XRT vrep vth vss sky130_fd_pr__res_xhigh_po_0p35 L=2.90
XCIN anode vss sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75
XCREF vth vss sky130_fd_pr__cap_mim_m3_1 W=22.20 L=22.20 m=2
Ithr 0 vth {ithr}
Iret vrep 0 {ithr}
.ends
.subckt probe_channel_v3 anode out en en_tot vbl ibias vdd vss
XIE1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIE2 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
XIT1 en_tot_b en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIT2 en_tot_b en_tot vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
xbias ibias en en_b ptail pservo ntot vdd vss sfs_bias
xinput anode vth vbl en_tot en_tot_b out blank ibias ntot pservo vdd vss probe_stage_v3
xcomp anode vth out en_b blank ptail vdd vss sfs_comparator_blank
.ends

.subckt probe_stage_v4 anode vth vbl en_tot en_tot_b out blank nbias ntot pservo vdd vss
xservo vbl fs gate pservo vdd vss sfs_servo
xrservo vbl vrep rgate pservo vdd vss sfs_servo
XF vdd gate fs vss sky130_fd_pr__nfet_01v8_lvt W=48.48 L=0.50 nf=24
XK fs nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=44.64 L=4.00 nf=8
Vka anode sw 0
XST sw en_tot_b fs vss sky130_fd_pr__nfet_01v8_lvt W=8.00 L=0.15 nf=4
XS1 sw s1 fs vss sky130_fd_pr__nfet_01v8 W={ws1} L=0.15
XS md ntot vss vss sky130_fd_pr__nfet_01v8_lvt W={wtot} L=4.00 nf=1
XSA sw tot_on md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XSB vdd tot_off md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
xg1 out en_tot tot_off vdd vss probe_nand
xg2 tot_off tot_on vdd vss probe_inv
xg3 en_tot_b tot_on s1 vdd vss probe_nor
XQR q out vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XQC q pservo vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wq} L=1.00
XCQ q vss sky130_fd_pr__cap_mim_m3_1 W=6.00 L=6.00
xq1 q qb vdd vss probe_inv
xq2 qb q_ok vdd vss probe_inv
xq3 q_ok out en_tot_b blank vdd vss probe_nor3
XRF vdd rgate vrep vss sky130_fd_pr__nfet_01v8_lvt W=12.12 L=0.50 nf=6
XRK vrep nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=11.16 L=4.00 nf=2
XRT vrep vth vss sky130_fd_pr__res_xhigh_po_0p35 L=2.90
XCIN anode vss sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75
XCREF vth vss sky130_fd_pr__cap_mim_m3_1 W=22.20 L=22.20 m=2
Ithr 0 vth {ithr}
Iret vrep 0 {ithr}
.ends
.subckt probe_channel_v4 anode out en en_tot vbl ibias vdd vss
XIE1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIE2 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
XIT1 en_tot_b en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIT2 en_tot_b en_tot vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
xbias ibias en en_b ptail pservo ntot vdd vss sfs_bias
xinput anode vth vbl en_tot en_tot_b out blank ibias ntot pservo vdd vss probe_stage_v4
xcomp anode vth out en_b blank ptail vdd vss sfs_comparator_blank
.ends

.subckt probe_stage_v5 anode vth vbl en_tot en_tot_b out blank nbias ntot pservo vdd vss
XMA sense en_tot_b anode vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMB sense en_tot fs vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xservo vbl sense gate pservo vdd vss sfs_servo
xrservo vbl vrep rgate pservo vdd vss sfs_servo
XFD fd en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2
XF fd gate anode vss sky130_fd_pr__nfet_01v8_lvt W=24.24 L=0.50 nf=12
XK kt nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=22.32 L=4.00 nf=4
XKS anode en_tot_b kt vss sky130_fd_pr__nfet_01v8 W=4.00 L=0.15 nf=2
XTF vdd gate fs vss sky130_fd_pr__nfet_01v8_lvt W=9.70 L=0.50 nf=5
XTK fs nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=8.93 L=4.00 nf=2
XS md ntot vss vss sky130_fd_pr__nfet_01v8_lvt W={wtot} L=4.00 nf=1
Vka anode sw 0
XSA sw tot_on md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XSB vdd tot_off md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XS1 sw s1 fs vss sky130_fd_pr__nfet_01v8 W={ws1} L=0.15
xg1 out en_tot tot_off vdd vss probe_nand
xg2 tot_off tot_on vdd vss probe_inv
xg3 en_tot_b tot_on s1 vdd vss probe_nor
XRF vdd rgate vrep vss sky130_fd_pr__nfet_01v8_lvt W=12.12 L=0.50 nf=6
XRK vrep nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=11.16 L=4.00 nf=2
XRT vrep vth vss sky130_fd_pr__res_xhigh_po_0p35 L=2.90
XCIN anode vss sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75
XCREF vth vss sky130_fd_pr__cap_mim_m3_1 W=22.20 L=22.20 m=2
XQR q out vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XQC q pservo vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wq} L=1.00
XCQ q vss sky130_fd_pr__cap_mim_m3_1 W=6.00 L=6.00
xq1 q qb vdd vss probe_inv
xq2 qb q_ok vdd vss probe_inv
xq3 q_ok out en_tot_b blank vdd vss probe_nor3
Ithr 0 vth {ithr}
Iret vrep 0 {ithr}
.ends
.subckt probe_channel_v5 anode out en en_tot vbl ibias vdd vss
XIE1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIE2 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
XIT1 en_tot_b en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIT2 en_tot_b en_tot vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
xbias ibias en en_b ptail pservo ntot vdd vss sfs_bias
xinput anode vth vbl en_tot en_tot_b out blank ibias ntot pservo vdd vss probe_stage_v5
xcomp anode vth out en_b blank ptail vdd vss sfs_comparator_blank
.ends

.subckt probe_stage_v6 anode vth vbl en_tot en_tot_b out nbias ntot pservo vdd vss
XMA sense en_tot_b anode vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMB sense en_tot fs vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xservo vbl sense gate pservo vdd vss sfs_servo
xrservo vbl vrep rgate pservo vdd vss sfs_servo
XFD fd en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2
XF fd gate anode vss sky130_fd_pr__nfet_01v8_lvt W=24.24 L=0.50 nf=12
XK kt nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=22.32 L=4.00 nf=4
XKS anode en_tot_b kt vss sky130_fd_pr__nfet_01v8 W=4.00 L=0.15 nf=2
XTF vdd gate fs vss sky130_fd_pr__nfet_01v8_lvt W=24.24 L=0.50 nf=12
XTK fs nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=22.32 L=4.00 nf=4
XS md ntot vss vss sky130_fd_pr__nfet_01v8_lvt W={wtot} L=4.00 nf=1
Vka anode sw 0
XSA sw tot_on md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XSB vdd tot_off md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XS1 sw s1 fs vss sky130_fd_pr__nfet_01v8 W={ws1} L=0.15
xg1 out en_tot tot_off vdd vss probe_nand
xg2 tot_off tot_on vdd vss probe_inv
xg3 en_tot_b tot_on s1 vdd vss probe_nor
XRF vdd rgate vrep vss sky130_fd_pr__nfet_01v8_lvt W=12.12 L=0.50 nf=6
XRK vrep nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=11.16 L=4.00 nf=2
XRT vrep vth vss sky130_fd_pr__res_xhigh_po_0p35 L=2.90
XCIN anode vss sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75
XCREF vth vss sky130_fd_pr__cap_mim_m3_1 W=22.20 L=22.20 m=2
Ithr 0 vth {ithr}
Iret vrep 0 {ithr}
.ends
.subckt probe_channel_v6 anode out en en_tot vbl ibias vdd vss
XIE1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIE2 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
XIT1 en_tot_b en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIT2 en_tot_b en_tot vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
xbias ibias en en_b ptail pservo ntot vdd vss sfs_bias
xinput anode vth vbl en_tot en_tot_b out ibias ntot pservo vdd vss probe_stage_v6
xcomp anode vth out en_b ptail vdd vss sfs_comparator
.ends

.subckt probe_stage_v7 anode vth vbl en_tot en_tot_b out blank nbias ntot pservo vdd vss
XMA sense en_tot_b anode vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMB sense en_tot fs vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xservo vbl sense gate pservo vdd vss sfs_servo
xrservo vbl vrep rgate pservo vdd vss sfs_servo
XFD fd en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2
XF fd gate anode vss sky130_fd_pr__nfet_01v8_lvt W=24.24 L=0.50 nf=12
XK kt nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=22.32 L=4.00 nf=4
XKS anode en_tot_b kt vss sky130_fd_pr__nfet_01v8 W=4.00 L=0.15 nf=2
XTF vdd gate fs vss sky130_fd_pr__nfet_01v8_lvt W=24.24 L=0.50 nf=12
XTK fs nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=22.32 L=4.00 nf=4
XS md ntot vss vss sky130_fd_pr__nfet_01v8_lvt W={wtot} L=4.00 nf=1
Vka anode sw 0
XSA sw tot_on md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XSB vdd tot_off md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XS1 sw s1 fs vss sky130_fd_pr__nfet_01v8 W={ws1} L=0.15
xg1 out en_tot tot_off vdd vss probe_nand
xg2 tot_off tot_on vdd vss probe_inv
xg3 en_tot_b tot_on s1 vdd vss probe_nor
XRF vdd rgate vrep vss sky130_fd_pr__nfet_01v8_lvt W=12.12 L=0.50 nf=6
XRK vrep nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=11.16 L=4.00 nf=2
XRT vrep vth vss sky130_fd_pr__res_xhigh_po_0p35 L=2.90
XCIN anode vss sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75
XCREF vth vss sky130_fd_pr__cap_mim_m3_1 W=22.20 L=22.20 m=2
XQR q out vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XQC q pservo vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wq} L=1.00
XCQ q vss sky130_fd_pr__cap_mim_m3_1 W=6.00 L=6.00
xq1 q qb vdd vss probe_inv
xq2 qb q_ok vdd vss probe_inv
xq3 q_ok out en_tot_b blank vdd vss probe_nor3
Ithr 0 vth {ithr}
Iret vrep 0 {ithr}
.ends
.subckt probe_channel_v7 anode out en en_tot vbl ibias vdd vss
XIE1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIE2 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
XIT1 en_tot_b en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIT2 en_tot_b en_tot vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
xbias ibias en en_b ptail pservo ntot vdd vss sfs_bias
xinput anode vth vbl en_tot en_tot_b out blank ibias ntot pservo vdd vss probe_stage_v7
xcomp anode vth out en_b blank ptail vdd vss sfs_comparator_blank
.ends

.subckt probe_stage_v8 anode vth vbl en_tot en_tot_b out nbias ntot pservo vdd vss
XMA sense en_tot_b anode vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMB sense en_tot fs vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xservo vbl sense gate pservo vdd vss sfs_servo
xrservo vbl vrep rgate pservo vdd vss sfs_servo
XFD fd en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2
XF fd gate anode vss sky130_fd_pr__nfet_01v8_lvt W=24.24 L=0.50 nf=12
XK kt nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=22.32 L=4.00 nf=4
XKS anode en_tot_b kt vss sky130_fd_pr__nfet_01v8 W=4.00 L=0.15 nf=2
XTF vdd gate fs vss sky130_fd_pr__nfet_01v8_lvt W=48.48 L=0.50 nf=24
XTK fs nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=44.64 L=4.00 nf=8
XS md ntot vss vss sky130_fd_pr__nfet_01v8_lvt W={wtot} L=4.00 nf=1
Vka anode sw 0
XSA sw tot_on md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XSB vdd tot_off md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XS1 sw s1 fs vss sky130_fd_pr__nfet_01v8 W={ws1} L=0.15
xg1 out en_tot tot_off vdd vss probe_nand
xg2 tot_off tot_on vdd vss probe_inv
xg3 en_tot_b tot_on s1 vdd vss probe_nor
XRF vdd rgate vrep vss sky130_fd_pr__nfet_01v8_lvt W=12.12 L=0.50 nf=6
XRK vrep nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=11.16 L=4.00 nf=2
XRT vrep vth vss sky130_fd_pr__res_xhigh_po_0p35 L=2.90
XCIN anode vss sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75
XCREF vth vss sky130_fd_pr__cap_mim_m3_1 W=22.20 L=22.20 m=2
Ithr 0 vth {ithr}
Iret vrep 0 {ithr}
.ends
.subckt probe_channel_v8 anode out en en_tot vbl ibias vdd vss
XIE1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIE2 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
XIT1 en_tot_b en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIT2 en_tot_b en_tot vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
xbias ibias en en_b ptail pservo ntot vdd vss sfs_bias
xinput anode vth vbl en_tot en_tot_b out ibias ntot pservo vdd vss probe_stage_v8
xcomp anode vth out en_b ptail vdd vss sfs_comparator
.ends

.subckt probe_stage_v9 anode vth vbl en_tot en_tot_b out blank nbias ntot pservo vdd vss
XMA sense en_tot_b anode vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMB sense en_tot fs vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xservo vbl sense gate pservo vdd vss sfs_servo
xrservo vbl vrep rgate pservo vdd vss sfs_servo
XFD fd en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2
XF fd gate anode vss sky130_fd_pr__nfet_01v8_lvt W=24.24 L=0.50 nf=12
XK kt nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=22.32 L=4.00 nf=4
XKS anode en_tot_b kt vss sky130_fd_pr__nfet_01v8 W=4.00 L=0.15 nf=2
XTF vdd gate fs vss sky130_fd_pr__nfet_01v8_lvt W=48.48 L=0.50 nf=24
XTK fs nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=44.64 L=4.00 nf=8
XS md ntot vss vss sky130_fd_pr__nfet_01v8_lvt W={wtot} L=4.00 nf=1
Vka anode sw 0
XSA sw tot_on md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XSB vdd tot_off md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XS1 sw s1 fs vss sky130_fd_pr__nfet_01v8 W={ws1} L=0.15
xg1 out en_tot tot_off vdd vss probe_nand
xg2 tot_off tot_on vdd vss probe_inv
xg3 en_tot_b tot_on s1 vdd vss probe_nor
XRF vdd rgate vrep vss sky130_fd_pr__nfet_01v8_lvt W=12.12 L=0.50 nf=6
XRK vrep nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=11.16 L=4.00 nf=2
XRT vrep vth vss sky130_fd_pr__res_xhigh_po_0p35 L=2.90
XCIN anode vss sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75
XCREF vth vss sky130_fd_pr__cap_mim_m3_1 W=22.20 L=22.20 m=2
XQR q out vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XQC q pservo vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wq} L=1.00
XCQ q vss sky130_fd_pr__cap_mim_m3_1 W=6.00 L=6.00
xq1 q qb vdd vss probe_inv
xq2 qb q_ok vdd vss probe_inv
xq3 q_ok out en_tot_b blank vdd vss probe_nor3
Ithr 0 vth {ithr}
Iret vrep 0 {ithr}
.ends
.subckt probe_channel_v9 anode out en en_tot vbl ibias vdd vss
XIE1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIE2 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
XIT1 en_tot_b en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIT2 en_tot_b en_tot vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
xbias ibias en en_b ptail pservo ntot vdd vss sfs_bias
xinput anode vth vbl en_tot en_tot_b out blank ibias ntot pservo vdd vss probe_stage_v9
xcomp anode vth out en_b blank ptail vdd vss sfs_comparator_blank
.ends

.subckt probe_stage_v10 anode vth vbl en_tot en_tot_b out nbias ntot pservo vdd vss
XMA sense en_tot_b anode vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMB sense en_tot fs vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
xservo vbl sense gate pservo vdd vss sfs_servo
xrservo vbl vrep rgate pservo vdd vss sfs_servo
XFD fd en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2
XF fd gate anode vss sky130_fd_pr__nfet_01v8_lvt W=24.24 L=0.50 nf=12
XK kt nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=22.32 L=4.00 nf=4
XKS anode en_tot_b kt vss sky130_fd_pr__nfet_01v8 W=4.00 L=0.15 nf=2
XTF vdd gate fs vss sky130_fd_pr__nfet_01v8_lvt W=9.70 L=0.50 nf=5
XTK fs nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=8.93 L=4.00 nf=2
XS md ntot vss vss sky130_fd_pr__nfet_01v8_lvt W={wtot} L=4.00 nf=1
Vka anode sw 0
XSA sw tot_on md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XSB vdd tot_off md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XS1 sw s1 fs vss sky130_fd_pr__nfet_01v8 W={ws1} L=0.15
xg1 out en_tot tot_off vdd vss probe_nand
xg2 tot_off tot_on vdd vss probe_inv
xg3 en_tot_b tot_on s1 vdd vss probe_nor
XRF vdd rgate vrep vss sky130_fd_pr__nfet_01v8_lvt W=12.12 L=0.50 nf=6
XRK vrep nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=11.16 L=4.00 nf=2
XRT vrep vth vss sky130_fd_pr__res_xhigh_po_0p35 L=2.90
XCIN anode vss sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75
XCREF vth vss sky130_fd_pr__cap_mim_m3_1 W=22.20 L=22.20 m=2
Ithr 0 vth {ithr}
Iret vrep 0 {ithr}
.ends
.subckt probe_channel_v10 anode out en en_tot vbl ibias vdd vss
XIE1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIE2 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
XIT1 en_tot_b en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIT2 en_tot_b en_tot vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
xbias ibias en en_b ptail pservo ntot vdd vss sfs_bias
xinput anode vth vbl en_tot en_tot_b out ibias ntot pservo vdd vss probe_stage_v10
xcomp anode vth open en_b ptail vdd vss sfs_comparator
.ends

.subckt probe_stage_v11 anode vth vbl en_tot en_tot_b out blank nbias ntot pservo vdd vss
xservo vbl fs gate pservo vdd vss sfs_servo
xrservo vbl vrep rgate pservo vdd vss sfs_servo
XF vdd gate fs vss sky130_fd_pr__nfet_01v8_lvt W=24.24 L=0.50 nf=12
XK fs nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=22.32 L=4.00 nf=4
Vka anode sw 0
XST sw en_tot_b fs vss sky130_fd_pr__nfet_01v8_lvt W=8.00 L=0.15 nf=4
XS1 sw s1 fs vss sky130_fd_pr__nfet_01v8 W={ws1} L=0.15
XS md ntot vss vss sky130_fd_pr__nfet_01v8_lvt W={wtot} L=4.00 nf=1
XSA sw tot_on md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
XSB vdd tot_off md vss sky130_fd_pr__nfet_01v8 W={wsw} L=0.15
xg1 out en_tot tot_off vdd vss probe_nand
xg2 tot_off tot_on vdd vss probe_inv
xg3 en_tot_b tot_on s1 vdd vss probe_nor
XQR q out vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XQC q pservo vdd vdd sky130_fd_pr__pfet_01v8_lvt W={wq} L=1.00
XCQ q vss sky130_fd_pr__cap_mim_m3_1 W=6.00 L=6.00
xq1 q qb vdd vss probe_inv
xq2 qb q_ok vdd vss probe_inv
xq3 q_ok out en_tot_b blank vdd vss probe_nor3
XRF vdd rgate vrep vss sky130_fd_pr__nfet_01v8_lvt W=12.12 L=0.50 nf=6
XRK vrep nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=11.16 L=4.00 nf=2
XRT vrep vth vss sky130_fd_pr__res_xhigh_po_0p35 L=2.90
XCIN anode vss sky130_fd_pr__cap_mim_m3_1 W=19.75 L=19.75
XCREF vth vss sky130_fd_pr__cap_mim_m3_1 W=22.20 L=22.20 m=2
Ithr 0 vth {ithr}
Iret vrep 0 {ithr}
.ends
.subckt probe_channel_v11 anode out en en_tot vbl ibias vdd vss
XIE1 en_b en vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIE2 en_b en vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
XIT1 en_tot_b en_tot vdd vdd sky130_fd_pr__pfet_01v8 W=1.00 L=0.15 nf=1
XIT2 en_tot_b en_tot vss vss sky130_fd_pr__nfet_01v8 W=0.50 L=0.15 nf=1
xbias ibias en en_b ptail pservo ntot vdd vss sfs_bias
xinput anode vth vbl en_tot en_tot_b out blank ibias ntot pservo vdd vss probe_stage_v11
xcomp anode vth open en_b blank ptail vdd vss sfs_comparator_blank
.ends
