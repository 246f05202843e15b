* toy channel for the noise bench's tests: two servos from one subcircuit, a comparator pair, a threshold resistor

.subckt toy_servo plus minus gate vdd vss
XT tail vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1
XP1 a plus tail vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1
XP2 b minus tail vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1
XNA a a vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1
XNB b a vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1
XNF gate b vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1
.ends

.subckt toy_input anode vth vbl vdd vss
xservo vbl anode gate vdd vss toy_servo
xrservo vbl vrep rgate vdd vss toy_servo
XF vdd gate anode vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1
XRF vdd rgate vrep vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1
XRT vrep vth vss sky130_fd_pr__res_xhigh_po_0p35 L=4.35
.ends

.subckt toy_comparator inp inn vdd vss
XT tail vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2
XMA1 pa inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2
XMB1 pb inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2
XMA2 pa inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2
XMB2 pb inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2
XLA pa pa vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1
XLB pb pb vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1
.ends

.subckt toy anode vbl vdd vss
xinput anode vth vbl vdd vss toy_input
xcomp anode vth vdd vss toy_comparator
.ends
