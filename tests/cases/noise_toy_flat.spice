* toy, flat as an extraction writes it, with the comparator pair's fingers merged and one dummy
.subckt toy anode vbl vdd vss
X0 xinput_xservo_tail vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
X1 xinput_xservo_tail vbl xinput_xservo_a vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
X2 xinput_xservo_b anode xinput_xservo_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
X3 xinput_xservo_a xinput_xservo_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
X4 xinput_xservo_b xinput_xservo_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
X5 xinput_gate xinput_xservo_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
X6 xinput_xrservo_tail vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
X7 xinput_xrservo_a vbl xinput_xrservo_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
X8 xinput_xrservo_b xinput_vrep xinput_xrservo_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
X9 xinput_xrservo_a xinput_xrservo_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
X10 xinput_xrservo_b xinput_xrservo_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
X11 xinput_rgate xinput_xrservo_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
X12 vdd xinput_gate anode vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X13 vdd xinput_rgate xinput_vrep vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X14 vth xinput_vrep vss sky130_fd_pr__res_xhigh_po_0p35 l=4.35
X15 xcomp_tail vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 m=2
XM16 xcomp_tail anode xcomp_pa vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=4
XM17 xcomp_pb vth xcomp_tail vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=4
X18 xcomp_pa xcomp_pa vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X19 xcomp_pb xcomp_pb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X20 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2
C0 anode vss 1e-15
.ends
