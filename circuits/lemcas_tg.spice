* lemcas_tg CMOS transmission gate

.subckt lemcas_tg a b en enb vdd vss
+ wn=2u wp=4u mult=1
* size by instance, minimum length for low charge injection per on-resistance
* A wide gate is one kit device a side with m, never parallel copies of this cell, which cost
* the simulator a subcircuit each. Keep wp at 8 um or less, because the kit's PMOS conducts less
* on single fingers wider than about 12 um.
xn a en b vss sg13_lv_nmos w={wn} l=0.13u ng=1 m={mult} as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
xp a enb b vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m={mult} as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends lemcas_tg
