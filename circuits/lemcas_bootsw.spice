* lemcas_bootsw bootstrapped NMOS switch

.subckt lemcas_bootsw vdd vss a b clk clkb
+ w=6u
* size by instance, one finger of at most 8 um
xswitch a gate b vss sg13_lv_nmos w={w} l=0.13u ng=1 as={w*0.34u} ad={w*0.34u} ps={2*(w+0.34u)} pd={2*(w+0.34u)} ; 6 um reads about 150 ohm at ss -40 C

* boost capacitor
xboost top bottom cap_cmim w=18.2u l=18.2u ; 0.5 pF, 20 times the gate load at w = 6 um

* charge the capacitor to vdd while open
xbottomreset bottom clkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clears the bottom plate within the non-overlap
xtopcharge top gate vdd top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; body on the top plate, never below vdd

* lift the bottom plate onto the signal
xbottomload bottom vss cap_cmim w=7u l=7u ; 75 fF, holds the plates when the pass control discharges into them
xbottomtrack a gate bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; carries only the gate charge

* pass the top plate to the gate
* The pass device is weak on purpose. The gate then rises over about 2 ns at ff, several time
* constants of a 6 um switch with a 3.2 pF plate, so the plate keeps up with the gate and no
* gate-drain voltage exceeds vdd.
xgatepass gate control top top sg13_lv_pmos w=0.15u l=0.45u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; sets the gate rise time
xcontrolload control bottom cap_cmim w=2.6u l=2.6u ; 10 fF, damps the clock edge on the pass control without loading the plates
xcontrolstart control clk bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pulls the pass gate to the cleared bottom plate
xcontrolhold control gate bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; then holds it at the signal, so the pass device sees vdd
xcontrolrelease control clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; turns the pass device off

* limit the gate in the operating point
* The gate and top plate have no DC path while the switch is closed, and the operating point
* failed to converge at ss_cold. Two long diodes to the bottom plate bound them and leak far
* less than the boost charge over a phase.
xlimitupper gate gate limit vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long and narrow, leaks little at Vgs near vdd/2
xlimitlower limit limit bottom vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* discharge the gate
xgateclamp gate vdd clamp vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; cascode, keeps the reset device within vdd
xclamphold clamp clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the cascode source at vdd while closed
xgatereset clamp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; opens the switch in a few hundred ps
.ends lemcas_bootsw
