* lemcas_bias constant-gm reference

.subckt lemcas_bias vdd vss ib1 ib2 ib3 vcmi vcm

* constant-gm core
* The core resistor is silicided poly (rsil) rather than rppd. Its resistance rises about as
* fast as absolute temperature, which cancels the kT/q rise of a weak-inversion constant-gm
* current, so the OTA currents stay within 4 % from -40 C to 85 C. With rppd the int1 tail fell
* to 0.63 times its typical value at ss_cold and slewed too slowly to settle in 24 ns.
xmn1 vn vn vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; weak inversion unit
xmn2 vpb vn rs vss sg13_lv_nmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u ; eight units, so the current is set by R
xr1 rs vss vss rsil w=0.5u l=2375u b=0 ; 33 kohm at tt, 7 ohm a square
xmp1 vn vpb vdd vdd sg13_lv_pmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u
xmp2 vpb vpb vdd vdd sg13_lv_pmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u

* start-up
xmsu1 su vss vdd vdd sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; always-on pull-up of well under 1 uA
xmsu2 su vn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds su low once the core conducts
xmsu3 vpb su vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the pmos gate down from the zero-current state

* current outputs
xmo1 ib1 vpb vdd vdd sg13_lv_pmos w=10u l=2u ng=10 as=2.04p ad=1.7p ps=15.08u pd=13.4u ; 7.4 uA for int1
xmo2 ib2 vpb vdd vdd sg13_lv_pmos w=5u l=2u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u ; 3.7 uA, int2 at half the current of int1
xmo3 ib3 vpb vdd vdd sg13_lv_pmos w=1.85u l=2u ng=2 as=0.63p ad=0.31p ps=4.2u pd=2.2u ; 1.4 uA, int3 at 0.19 of int1 for its 0.2 mA

* vcmi from a quarter of the supply
xrc1 vdd c1 vss rppd w=1u l=38u b=0
xrc2 c1 c2 vss rppd w=1u l=38u b=0
xrc3 c2 vcmi vss rppd w=1u l=38u b=0
xrc4 vcmi vss vss rppd w=1u l=38u b=0
xccmi vcmi vss cap_cmim w=58u l=58u ; 5 pF recharges the sampling top plates

* vcm at half the supply
xrm1 vdd vcm vss rppd w=0.5u l=190u b=0
xrm2 vcm vss vss rppd w=0.5u l=190u b=0
xccm vcm vss cap_cmim w=37u l=37u ; 2 pF

* wire estimates
cw1 vn vss 3f
cw2 vpb vss 3f
.ends lemcas_bias
