* layout toy: pmos-input ota, common-source stage, inverter and a mim capacitor
.subckt layout_toy anode inp inn out vdd vss ibias
XBIAS ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1
XTAIL tail ibias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=2
XMA1 n1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1
XMA2 n1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1
XMB1 ota inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1
XMB2 ota inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1
XML1 n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
XML2 ota n1 vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
XCS cs ota vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4
XCL cs ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1
XINN out cs vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XINP out cs vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
XRST anode out vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
XC1 ota vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
.ends
