* ------------------------------------------------------------------------------
* tests/cases/ccii_standin.spice
* Ideal-element stand-in of ccii_top with known port values
* ------------------------------------------------------------------------------
* Known values at VDD = 1.2 V: Y range clipped at VSS + 105 mV and VDD - 125 mV,
* Vx/Vy pole 10 MHz, Rx 50 ohm, Iz/Ix 0.99 with a 25 MHz pole, Rz 250 kohm,
* 60 uA from VDD, 2 mV at X per volt of supply ripple.

.subckt ccii_top VDD VSS Y X Z

* follower
Bclip clip VSS V = max(min(V(Y,VSS), V(VDD,VSS) - 0.125), 0.105) + 0.002 * (V(VDD,VSS) - 1.2)
Rpole clip pole 1k
Cpole pole VSS 15.91549431p
Ebuffer drive VSS pole VSS 1
Vsense drive sense 0
Rout sense X 50

* current copy; Vsense carries the current out of X
Hcopy copy VSS Vsense -1
Rcopy copy copy_pole 1k
Ccopy copy_pole VSS 6.366197724p
Gz Z VSS copy_pole VSS 0.99
Emid zmid VSS VDD VSS 0.5
Rz Z zmid 250k

* supply
Ibias VDD VSS 60u

.ends
