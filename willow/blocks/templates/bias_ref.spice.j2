* bias_ref: beta-multiplier reference, start-up and cascode bias, rendered by willow from bias_ref.spice.j2
* Design reference current {{ "%.3g" | format(iref_ua) }} uA at tt, 27 C, {{ vdd }} V.
* The cascode bias branch places the folded nodes Ib*Rbn above VSS. FL sits one
* input-pair VSG below CN, so the floor followers hold the shifted gates near the
* folded nodes' voltage less that VSG, which only acts where the pairs' VSG is small.
.subckt bias_ref VDD VSS BP BN CN FL IB
* beta multiplier
Xmp BP BN VDD {{ cells.ref_p }}
Xmn BN BP rs VSS {{ cells.ref_n }}
Xrs rs rsm VSS VSS {{ cells.rs }}
* start-up, off once BN rises
Xsu st BN VDD VDD {{ cells.start_pullup }}
Xss st BN VSS VSS {{ cells.start_sense }}
Xsi BP st BN VSS {{ cells.start_inject }}
* cascode bias branch and the level shifter's current
Xfeed CN IB BP BP VDD VDD {{ cells.feed }}
Xrbn CN rbnm cnd VSS {{ cells.rbn }}
Xdn cnd cnd VSS VSS {{ cells.cn_diode }}
* floor bias
Xfd FL FL CN VDD {{ cells.fl_diode }}
Xfs FL BN VSS VSS {{ cells.fl_sink }}
.ends bias_ref
