# ------------------------------------------------------------------------------
# tests/cases/ref_standin_sg13g2.toml
# Parameters of the beta multiplier stand-in, SG13G2
# ------------------------------------------------------------------------------

[supply]
vdd_nominal = 1.2

[reference]
iref_ua      = 2.1
rs_unit_w_nm = 500
rs_unit_l_nm = 40000
rs_units     = 3
rs_ohm       = 0
