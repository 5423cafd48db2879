* ------------------------------------------------------------------------------
* tests/cases/ccii_standin.spice
* Ideal-element stand-in of ccii_top with known port values
* ------------------------------------------------------------------------------

.subckt ccii_top VDD VSS Y X Z

* follower: clipped at VSS + 105 mV and VDD - 125 mV, 10 MHz pole, 50 ohm at X,
* 2 mV at X per volt of supply away from 1.2 V
Bclip clip VSS V = max(min(V(Y,VSS), V(VDD,VSS) - 0.125), 0.105) + 0.002 * (V(VDD,VSS) - 1.2)
Rpole clip pole 1k
Cpole pole VSS 15.91549431p
Ebuffer drive VSS pole VSS 1
Vsense drive sense 0
Rout sense X 50

* current copy: 0.99 times the current into X, 25 MHz pole; Vsense carries the
* current out of X
Hcopy copy VSS Vsense -1
Rcopy copy copy_pole 1k
Ccopy copy_pole VSS 6.366197724p
Gz Z VSS copy_pole VSS 0.99

* 250 kohm at Z, returned to mid-supply so that it carries no DC
Emid zmid VSS VDD VSS 0.5
Rz Z zmid 250k

* 60 uA from VDD
Ibias VDD VSS 60u

.ends
