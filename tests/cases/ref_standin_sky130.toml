# ------------------------------------------------------------------------------
# tests/cases/ref_standin_sky130.toml
# Parameters of the beta multiplier stand-in, SKY130
# ------------------------------------------------------------------------------

[supply]
vdd_nominal = 1.2

[reference]
iref_ua      = 1.3
rs_unit_w_nm = 690
rs_unit_l_nm = 10000
rs_units     = 2
rs_ohm       = 0
