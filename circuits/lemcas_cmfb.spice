* lemcas_cmfb switched-capacitor CMFB

.subckt lemcas_cmfb vdd vss outp outn vcm vbcm cmc p1 p1b p2 p2b

* sense capacitors, top plate on cmc
xccp cmc outp cap_cmim w=8.2u l=8.2u ; 0.1 pF, a twentieth of the int1 load
xccn cmc outn cap_cmim w=8.2u l=8.2u

* bias capacitors
xcbp tp bp cap_cmim w=8.2u l=8.2u
xcbn tn bn cap_cmim w=8.2u l=8.2u

* charge to vcm - vbcm in p1
xs1 tp vbcm p1 p1b vdd vss lemcas_tg wn=1u wp=2u
xs2 bp vcm p1 p1b vdd vss lemcas_tg wn=1u wp=2u
xs3 tn vbcm p1 p1b vdd vss lemcas_tg wn=1u wp=2u
xs4 bn vcm p1 p1b vdd vss lemcas_tg wn=1u wp=2u

* share with the sense capacitors in p2
xs5 tp cmc p2 p2b vdd vss lemcas_tg wn=1u wp=2u
xs6 bp outp p2 p2b vdd vss lemcas_tg wn=1u wp=2u
xs7 tn cmc p2 p2b vdd vss lemcas_tg wn=1u wp=2u
xs8 bn outn p2 p2b vdd vss lemcas_tg wn=1u wp=2u

* wire estimates
cw1 cmc vss 3f
cw2 tp vss 2f
cw3 tn vss 2f
cw4 bp vss 2f
cw5 bn vss 2f
.ends lemcas_cmfb
