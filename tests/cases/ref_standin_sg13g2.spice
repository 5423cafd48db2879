* ------------------------------------------------------------------------------
* tests/cases/ref_standin_sg13g2.spice
* Beta multiplier stand-in for ccii_top, SG13G2
* ------------------------------------------------------------------------------
* Rs is 3 x rppd, w 0.5 um, l 40 um, as in ref_standin_sg13g2.toml. The
* conveyor is behavioural, with a planted offset of 2.5 mV from Y to X and a
* planted Iz/Ix of 0.975.

.subckt bias_ref VDD VSS BP BN
XM1 bn bn VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XM2 bp bn rs VSS sg13_lv_nmos w=16u l=1u ng=1
XM3 bn bp VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XM4 bp bp VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XR1 rs r2 VSS rppd w=0.5u l=40u b=0
XR2 r2 r3 VSS rppd w=0.5u l=40u b=0
XR3 r3 VSS VSS rppd w=0.5u l=40u b=0

* start-up: pulls bp down while bn sits low
XMpull start VSS VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1
XMsense start bn VSS VSS sg13_lv_nmos w=10u l=0.5u ng=1
XMstart bp start VSS VSS sg13_lv_nmos w=1u l=1u ng=1
.ends bias_ref

.subckt ccii VDD VSS Y X Z
Ex inner VSS Y VSS 1
Vos X inner DC 2.5m
Fz VDD Z Vos 0.975
.ends ccii

.subckt ccii_top VDD VSS Y X Z
xref VDD VSS bp bn bias_ref
xcore VDD VSS Y X Z ccii
.ends ccii_top
