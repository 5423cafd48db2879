* ccii: CCII+ with level-shifted PMOS input stage, rendered by willow from ccii.spice.j2
* Folded cascode into one high-impedance node HZ, NMOS output at X with its Z copy,
* Miller compensation Cc with nulling resistor Rc from HZ to X.
.subckt ccii VDD VSS Y X Z BP BN CN FL IB
* input pairs and their tails
Xpc FY FX Y X SC VDD {{ cells.pair }}
Xps FY FX YS XS SS VDD {{ cells.pair }}
Xls Y X YS XS IB VDD VSS {{ cells.shifter }}
* floor on the shifted gates at low Y; its own sinks are off
Xfl FL FL YS XS VSS VDD VSS {{ cells.floor }}
Xtail SC SS BP BP VDD VDD {{ cells.tail }}
* folded cascode
Xsink FY FX BN BN VSS VSS {{ cells.sink }}
Xcy HZ CN FY VSS {{ cells.cascode_n }}
Xcx DX CN FX VSS {{ cells.cascode_n }}
Xtop DX HZ VDD {{ cells.top }}
* output stage and Z copy
Xon X Z HZ HZ VSS VSS {{ cells.out_n }}
Xop X Z BP BP VDD VDD {{ cells.out_p }}
* compensation
Xrc HZ {{ "rcm " if rc_series else "" }}cc VSS {{ cells.rc }}
Xcc cc cc X VSS {{ cells.cc }}
.ends ccii
