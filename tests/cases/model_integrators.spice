* capacitor case: int1 of one 4:16 pair each side, int2 and int3 from unit squares
.subckt lemcas_int1 vdd vss outp outn sump sumn
xcsp topp botp cap_cmim w=10u l=10u
xcsn topn botn cap_cmim w=10u l=10u
xcfp sumn outp cap_cmim w=20u l=20u
xcfn sump outn cap_cmim w=20u l=20u
cloadp outp vss 1p
cloadn outn vss 1p
.ends lemcas_int1

.subckt lemcas_int2 vdd vss outp outn sump sumn
xcsigp topp sigbotp cap_cmim w=10u l=10u
xcsign topn sigbotn cap_cmim w=10u l=10u
xcdacp topp dacbotp cap_cmim w=10u l=10u
xcdacn topn dacbotn cap_cmim w=10u l=10u
xcfp sumn outp cap_cmim w=10u l=10u
xcfn sump outn cap_cmim w=10u l=10u
.ends lemcas_int2

.subckt lemcas_int3 vdd vss outp outn sump sumn
xcyp topp ybotp cap_cmim w=10u l=10u
xcyn topn ybotn cap_cmim w=10u l=10u
xcup0 topp botp0 cap_cmim w=10u l=10u
xcun0 topn botn0 cap_cmim w=10u l=10u
xcfp sumn outp cap_cmim w=10u
+ l=10u
xcfn sump outn cap_cmim w=10u l=10u
.ends lemcas_int3

.subckt lemcas_cmfb vdd vss outp outn vcm vbcm cmc
xccp cmc outp cap_cmim w=10u l=10u
xccn cmc outn cap_cmim w=10u l=10u
.ends lemcas_cmfb
