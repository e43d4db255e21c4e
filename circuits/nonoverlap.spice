.subckt nonoverlap VDD VSS CLK Y YB RSTI CAL CHOP P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB RSTO RSTOB CALO CALOB CS CSB CX CXB

* clock input
xclkn_n clkn CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclkn_p clkn CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclkp_n clkp clkn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclkp_p clkp clkn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwire_clkn clkn VSS 2f $ wire
cwire_clkp clkp VSS 2f $ wire

* cross-coupled set gates, low while a phase is requested
xset1_na set1 clkp set1_s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xset1_nb set1_s back2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xset1_pa set1 clkp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xset1_pb set1 back2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xset2_na set2 clkn set2_s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xset2_nb set2_s back1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xset2_pa set2 clkn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xset2_pb set2 back1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* early-fall lag, long and narrow for about 0.8 ns per stage
xlag1a_n lag1_m set1 VSS VSS sg13_lv_nmos w=0.2u l=1.8u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xlag1a_p lag1_m set1 VDD VDD sg13_lv_pmos w=0.2u l=1.8u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xlag1b_n lag1 lag1_m VSS VSS sg13_lv_nmos w=0.2u l=1.8u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xlag1b_p lag1 lag1_m VDD VDD sg13_lv_pmos w=0.2u l=1.8u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xlag2a_n lag2_m set2 VSS VSS sg13_lv_nmos w=0.2u l=1.8u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xlag2a_p lag2_m set2 VDD VDD sg13_lv_pmos w=0.2u l=1.8u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xlag2b_n lag2 lag2_m VSS VSS sg13_lv_nmos w=0.2u l=1.8u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xlag2b_p lag2 lag2_m VDD VDD sg13_lv_pmos w=0.2u l=1.8u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* late phases rise with the request and fall after the lag
xlate1_na late1 set1 late1_s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlate1_nb late1_s lag1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlate1_pa late1 set1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlate1_pb late1 lag1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlate2_na late2 set2 late2_s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlate2_nb late2_s lag2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlate2_pa late2 set2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlate2_pb late2 lag2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
cwire_late1 late1 VSS 2f $ wire
cwire_late2 late2 VSS 2f $ wire

* early phases use the same gate, so they never rise after the late ones
xearly1_na early1 set1 early1_s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xearly1_nb early1_s VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xearly1_pa early1 set1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xearly2_na early2 set2 early2_s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xearly2_nb early2_s VDD VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xearly2_pa early2 set2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* dummy load on late1 to match the dac gating on late2, less the chop latch clock
xdummy1_n VSS late1 VSS VSS sg13_lv_nmos w=1.7u l=0.13u ng=1 as=0.578p ad=0.578p ps=4.08u pd=4.08u $ 2u less the latch clock's 0.3u
xdummy1_p VDD late1 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u $ 2u less the latch clock's 0.6u

* one equal gate ahead of every output pair
xdrv1_na drv1 late1 drv1_s VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv1_nb drv1_s VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv1_pa drv1 late1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv1e_na drv1e early1 drv1e_s VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv1e_nb drv1e_s VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv1e_pa drv1e early1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv2_na drv2 late2 drv2_s VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv2_nb drv2_s VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv2_pa drv2 late2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv2e_na drv2e early2 drv2e_s VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv2e_nb drv2e_s VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrv2e_pa drv2e early2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* dac gating. y settles while late2 is low, so dp and dn never glitch.
xdrvdp_na drvdp late2 drvdp_s VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvdp_nb drvdp_s Y VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvdp_pa drvdp late2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvdp_pb drvdp Y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvdn_na drvdn late2 drvdn_s VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvdn_nb drvdn_s YB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvdn_pa drvdn late2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvdn_pb drvdn YB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output pairs sized for 280 fF. the true side passes an always-on transmission gate
* that matches the delay of the inverter on the complement side.
xp1_tn p1_g VDD drv1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1_tp p1_g VSS drv1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1_in p1b_g drv1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1_ip p1b_g drv1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1_on P1 p1_g VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp1_op P1 p1_g VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp1b_on P1B p1b_g VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp1b_op P1B p1b_g VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

xp1e_tn p1e_g VDD drv1e VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1e_tp p1e_g VSS drv1e VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1e_in p1eb_g drv1e VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1e_ip p1eb_g drv1e VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1e_on P1E p1e_g VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp1e_op P1E p1e_g VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp1eb_on P1EB p1eb_g VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp1eb_op P1EB p1eb_g VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

xp2_tn p2_g VDD drv2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2_tp p2_g VSS drv2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2_in p2b_g drv2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2_ip p2b_g drv2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2_on P2 p2_g VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp2_op P2 p2_g VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp2b_on P2B p2b_g VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp2b_op P2B p2b_g VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

xp2e_tn p2e_g VDD drv2e VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2e_tp p2e_g VSS drv2e VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2e_in p2eb_g drv2e VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2e_ip p2eb_g drv2e VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2e_on P2E p2e_g VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp2e_op P2E p2e_g VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xp2eb_on P2EB p2eb_g VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp2eb_op P2EB p2eb_g VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

xdp_tn dp_g VDD drvdp VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp_tp dp_g VSS drvdp VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp_in dpb_g drvdp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp_ip dpb_g drvdp VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp_on DP dp_g VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdp_op DP dp_g VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdpb_on DPB dpb_g VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdpb_op DPB dpb_g VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

xdn_tn dn_g VDD drvdn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_tp dn_g VSS drvdn VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_in dnb_g drvdn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn_ip dnb_g drvdn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdn_on DN dn_g VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdn_op DN dn_g VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdnb_on DNB dnb_g VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdnb_op DNB dnb_g VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* feedback from the loaded complements, delayed by long devices to set the gap
xback1a_n back1_m P1B VSS VSS sg13_lv_nmos w=0.2u l=2.6u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xback1a_p back1_m P1B VDD VDD sg13_lv_pmos w=0.2u l=2.6u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xback1b_n back1 back1_m VSS VSS sg13_lv_nmos w=0.2u l=2.6u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xback1b_p back1 back1_m VDD VDD sg13_lv_pmos w=0.2u l=2.6u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xback2a_n back2_m P2B VSS VSS sg13_lv_nmos w=0.2u l=2.6u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xback2a_p back2_m P2B VDD VDD sg13_lv_pmos w=0.2u l=2.6u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xback2b_n back2 back2_m VSS VSS sg13_lv_nmos w=0.2u l=2.6u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xback2b_p back2 back2_m VDD VDD sg13_lv_pmos w=0.2u l=2.6u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

* reset and calibration buffers for 150 fF
xrstn_n rstn RSTI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrstn_p rstn RSTI VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrstp_n rstp rstn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrstp_p rstp rstn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrsto_n RSTO rstn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrsto_p RSTO rstn VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrstob_n RSTOB rstp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrstob_p RSTOB rstp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xcaln_n caln CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcaln_p caln CAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcalp_n calp caln VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcalp_p calp caln VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcalo_n CALO caln VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcalo_p CALO caln VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcalob_n CALOB calp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcalob_p CALOB calp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* chop request, low while a swap is wanted. cal forces straight.
xcalc_n calc CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcalc_p calc CAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xwant_na want CHOP want_s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xwant_nb want_s calc VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xwant_pa want CHOP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xwant_pb want calc VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* latch clock from late1
xlenb_n lenb late1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlenb_p lenb late1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlen_n len lenb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlen_p len lenb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* latch transparent while p1 is high. chop moves a few ns after clk rises,
* while p2 is still ending, so it passes once late1 rises and lands in that p1.
* a chop or cal change late in p1 would reach the outputs in p2.
xlin_n latch len want VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlin_p latch lenb want VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswap_n swap latch VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xswap_p swap latch VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xstraight_n straight swap VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstraight_p straight swap VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlfb_n latch lenb straight VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlfb_p latch len straight VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* chop set gates, low while a state is requested and the other one is off
xdrvs_na drvs straight drvs_s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvs_nb drvs_s backx VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvs_pa drvs straight VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvs_pb drvs backx VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvx_na drvx swap drvx_s VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvx_nb drvx_s backs VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvx_pa drvx swap VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvx_pb drvx backs VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* chop outputs for 150 fF, built like the phase outputs
xcs_tn cs_g VDD drvs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcs_tp cs_g VSS drvs VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcs_in csb_g drvs VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcs_ip csb_g drvs VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs_on CS cs_g VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs_op CS cs_g VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcsb_on CSB csb_g VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcsb_op CSB csb_g VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xcx_tn cx_g VDD drvx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcx_tp cx_g VSS drvx VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcx_in cxb_g drvx VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcx_ip cxb_g drvx VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcx_on CX cx_g VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcx_op CX cx_g VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcxb_on CXB cxb_g VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcxb_op CXB cxb_g VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* break before make from the loaded complements, through long devices for a gap
* of at least 1.5 ns
xbacks_an backs_m CSB VSS VSS sg13_lv_nmos w=0.2u l=1.8u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbacks_ap backs_m CSB VDD VDD sg13_lv_pmos w=0.2u l=1.8u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbacks_bn backs backs_m VSS VSS sg13_lv_nmos w=0.2u l=1.8u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbacks_bp backs backs_m VDD VDD sg13_lv_pmos w=0.2u l=1.8u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbackx_an backx_m CXB VSS VSS sg13_lv_nmos w=0.2u l=1.8u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbackx_ap backx_m CXB VDD VDD sg13_lv_pmos w=0.2u l=1.8u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbackx_bn backx backx_m VSS VSS sg13_lv_nmos w=0.2u l=1.8u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
xbackx_bp backx backx_m VDD VDD sg13_lv_pmos w=0.2u l=1.8u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u

.ends nonoverlap
