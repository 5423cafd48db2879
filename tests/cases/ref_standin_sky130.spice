* ------------------------------------------------------------------------------
* tests/cases/ref_standin_sky130.spice
* Beta multiplier stand-in for ccii_top, SKY130
* ------------------------------------------------------------------------------
* Rs is 2 x res_xhigh_po_0p69, l 10 um, as in ref_standin_sky130.toml. The
* conveyor is behavioural, with a planted offset of 2.5 mV from Y to X and a
* planted Iz/Ix of 1.025.

.subckt bias_ref VDD VSS BP BN
XM1 bn bn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XM2 bp bn rs VSS sky130_fd_pr__nfet_01v8 w=16 l=1
XM3 bn bp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XM4 bp bp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1
XR1 rs r2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=10
XR2 r2 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=10

* start-up: pulls bp down while bn sits low
XMpull start VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
XMsense start bn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
XMstart bp start VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends bias_ref

.subckt ccii VDD VSS Y X Z
Ex inner VSS Y VSS 1
Vos X inner DC 2.5m
Fz VDD Z Vos 1.025
.ends ccii

.subckt ccii_top VDD VSS Y X Z
xref VDD VSS bp bn bias_ref
xcore VDD VSS Y X Z ccii
.ends ccii_top
