* lemcas_clockgen two-phase clock generator

.subckt lemcas_clockgen vdd vss clk p1 p1b p1d p1db p2 p2b p2d p2db strobe

* clock input buffer
xibarn clk_bar clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xibarp clk_bar clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xibufn clk_buf clk_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xibufp clk_buf clk_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* phase 1 request, held off until p2d has fallen
xreq1na request1 clk_buf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreq1nb request1 p2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreq1pa request1_stack clk_buf vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreq1pb request1 p2d request1_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gap delay, long channels set about 1 ns of non-overlap at typical
xgap1an gap1 request1 vss vss sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgap1ap gap1 request1 vdd vdd sg13_lv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgap1bn phase1 gap1 vss vss sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgap1bp phase1 gap1 vdd vdd sg13_lv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xphase1barn phase1_bar phase1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xphase1barp phase1_bar phase1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* late copy that falls about 0.5 ns after phase 1
xdly1an delay1_mid phase1 vss vss sg13_lv_nmos w=0.3u l=0.55u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdly1ap delay1_mid phase1 vdd vdd sg13_lv_pmos w=0.6u l=0.55u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdly1bn delay1 delay1_mid vss vss sg13_lv_nmos w=0.3u l=0.55u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdly1bp delay1 delay1_mid vdd vdd sg13_lv_pmos w=0.6u l=0.55u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlate1na late1_bar phase1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlate1nb late1_bar delay1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlate1pa late1_stack phase1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlate1pb late1_bar delay1 late1_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlate1invn late1 late1_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlate1invp late1 late1_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* line drivers, 6u/12u after 1.5u/3u pre-drivers give edges under 0.5 ns into 0.5 pF at ss_cold,
* where 4u/8u after 1u/2u gave 0.63 ns
xprep1n p1_pre phase1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xprep1p p1_pre phase1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdrvp1n p1 p1_pre vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xdrvp1p p1 p1_pre vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xprep1bn p1b_pre phase1_bar vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xprep1bp p1b_pre phase1_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdrvp1bn p1b p1b_pre vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xdrvp1bp p1b p1b_pre vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xprep1dn p1d_pre late1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xprep1dp p1d_pre late1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdrvp1dn p1d p1d_pre vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xdrvp1dp p1d p1d_pre vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xprep1dbn p1db_pre late1_bar vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xprep1dbp p1db_pre late1_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdrvp1dbn p1db p1db_pre vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xdrvp1dbp p1db p1db_pre vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u

* phase 2 request, held off until p1d has fallen
xreq2na request2 clk_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreq2nb request2 p1d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreq2pa request2_stack clk_bar vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreq2pb request2 p1d request2_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* phase 2 gap delay
xgap2an gap2 request2 vss vss sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgap2ap gap2 request2 vdd vdd sg13_lv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgap2bn phase2 gap2 vss vss sg13_lv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xgap2bp phase2 gap2 vdd vdd sg13_lv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xphase2barn phase2_bar phase2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xphase2barp phase2_bar phase2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* phase 2 late copy
xdly2an delay2_mid phase2 vss vss sg13_lv_nmos w=0.3u l=0.55u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdly2ap delay2_mid phase2 vdd vdd sg13_lv_pmos w=0.6u l=0.55u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdly2bn delay2 delay2_mid vss vss sg13_lv_nmos w=0.3u l=0.55u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdly2bp delay2 delay2_mid vdd vdd sg13_lv_pmos w=0.6u l=0.55u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlate2na late2_bar phase2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlate2nb late2_bar delay2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlate2pa late2_stack phase2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlate2pb late2_bar delay2 late2_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlate2invn late2 late2_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlate2invp late2 late2_bar vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* phase 2 line drivers
xprep2n p2_pre phase2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xprep2p p2_pre phase2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdrvp2n p2 p2_pre vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xdrvp2p p2 p2_pre vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xprep2bn p2b_pre phase2_bar vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xprep2bp p2b_pre phase2_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdrvp2bn p2b p2b_pre vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xdrvp2bp p2b p2b_pre vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xprep2dn p2d_pre late2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xprep2dp p2d_pre late2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdrvp2dn p2d p2d_pre vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xdrvp2dp p2d p2d_pre vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u
xprep2dbn p2db_pre late2_bar vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xprep2dbp p2db_pre late2_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdrvp2dbn p2db p2db_pre vss vss sg13_lv_nmos w=6u l=0.13u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
xdrvp2dbp p2db p2db_pre vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u

* strobe rises with the p1 request and falls after p1
xstbna strobe_bar request1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstbnb strobe_bar p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstbpa strobe_stack request1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstbpb strobe_bar p1 strobe_stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xstbdrvn strobe strobe_bar vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xstbdrvp strobe strobe_bar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* wire estimates
cw_clk_bar clk_bar vss 1f
cw_clk_buf clk_buf vss 1f
cw_request1 request1 vss 1f
cw_request2 request2 vss 1f
cw_phase1 phase1 vss 1f
cw_phase2 phase2 vss 1f
cw_late1 late1 vss 1f
cw_late2 late2 vss 1f
cw_late1_bar late1_bar vss 1f
cw_late2_bar late2_bar vss 1f
cw_strobe_bar strobe_bar vss 1f
cw_p1_pre p1_pre vss 2f
cw_p1b_pre p1b_pre vss 2f
cw_p1d_pre p1d_pre vss 2f
cw_p1db_pre p1db_pre vss 2f
cw_p2_pre p2_pre vss 2f
cw_p2b_pre p2b_pre vss 2f
cw_p2d_pre p2d_pre vss 2f
cw_p2db_pre p2db_pre vss 2f
cw_strobe strobe vss 5f
.ends lemcas_clockgen
