* lna_feedback: shunt-feedback npn13G2 LNA for 2.4 GHz, SG13G2

.subckt lna_feedback RFIN RFOUT PD VCC GND

* PD input, two inverters, so the block switches near VCC/2 and the current
* holds until then
XMIP pdb PD VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMIN pdb PD GND GND sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMIPB pdi pdb VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XMINB pdi pdb GND GND sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* core header and power-down pull-down
XMHP hg pdb VCC VCC sg13_hv_pmos w=20u l=0.45u ng=2 m=1
XMH vcore hg VCC VCC sg13_hv_pmos w=2000u l=0.45u ng=200 m=1
XMCD vcore pdi GND GND sg13_hv_nmos w=20u l=0.45u ng=2 m=1
XCDEC_1 vcore GND cap_cmim w=35.355u l=35.355u m=1
XCDEC_2 vcore GND cap_cmim w=35.355u l=35.355u m=1

* gain stage, Q1 as three Nx=10 devices
XQ1a c1 b1 GND GND npn13G2 Nx=10
XQ1b c1 b1 GND GND npn13G2 Nx=10
XQ1c c1 b1 GND GND npn13G2 Nx=10
XRL vcore c1 GND rppd w=4u l=2.41u m=1 b=0
XCIN_1 b1 RFIN cap_cmim w=66.08u l=66.08u m=1
XCIN_2 b1 RFIN cap_cmim w=66.08u l=66.08u m=1

* emitter follower and shunt feedback
XQ2 vc2 c1 e2 GND npn13G2 Nx=8
XRC2 vcore vc2 GND rppd w=4u l=1.565u m=1 b=0
XRF e2 fb GND rppd w=2u l=3.25u m=1 b=0
XCF b1 fb cap_cmim w=51.64u l=51.64u m=1
XRSER e2 o2 GND rppd w=20u l=0.75u m=1 b=0
XCOUT RFOUT o2 cap_cmim w=63.245u l=63.245u m=1

* follower sink, sg13_lv mirror 20:1 with a dummy at each end
XMFD1 GND GND GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_1 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_2 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_3 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_4 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_5 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_6 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_7 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_8 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_9 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_10 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF0 gf gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_11 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_12 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_13 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_14 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_15 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_16 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_17 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_18 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_19 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMF1_20 e2 gf GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1
XMFD2 GND GND GND GND sg13_lv_nmos w=12u l=0.5u ng=2 m=1

* sink reference, PTAT share from the bias core and a resistor share
XMPF gf nb vbias vbias sg13_hv_pmos w=73.44u l=1u ng=8 m=1
XRFR_1 vbias rfr_1 GND rppd w=0.5u l=20.16u m=1 b=0
XRFR_2 rfr_1 rfr_2 GND rppd w=0.5u l=20.16u m=1 b=0
XRFR_3 rfr_2 rfr_3 GND rppd w=0.5u l=20.16u m=1 b=0
XRFR_4 rfr_3 gf GND rppd w=0.5u l=20.16u m=1 b=0

* Q1 bias: Q3 with RB to Q1 and 30 RB in its own base
XQ3 b3 b3x GND GND npn13G2 Nx=1
XRB b3 b1 GND rppd w=1u l=9.845u m=1 b=0
XRB3_1 b3 rb3_1 GND rppd w=1u l=11.14u m=1 b=0
XRB3_2 rb3_1 rb3_2 GND rppd w=1u l=11.14u m=1 b=0
XRB3_3 rb3_2 rb3_3 GND rppd w=1u l=11.14u m=1 b=0
XRB3_4 rb3_3 rb3_4 GND rppd w=1u l=11.14u m=1 b=0
XRB3_5 rb3_4 rb3_5 GND rppd w=1u l=11.14u m=1 b=0
XRB3_6 rb3_5 rb3_6 GND rppd w=1u l=11.14u m=1 b=0
XRB3_7 rb3_6 rb3_7 GND rppd w=1u l=11.14u m=1 b=0
XRB3_8 rb3_7 rb3_8 GND rppd w=1u l=11.14u m=1 b=0
XRB3_9 rb3_8 rb3_9 GND rppd w=1u l=11.14u m=1 b=0
XRB3_10 rb3_9 rb3_10 GND rppd w=1u l=11.14u m=1 b=0
XRB3_11 rb3_10 rb3_11 GND rppd w=1u l=11.14u m=1 b=0
XRB3_12 rb3_11 rb3_12 GND rppd w=1u l=11.14u m=1 b=0
XRB3_13 rb3_12 rb3_13 GND rppd w=1u l=11.14u m=1 b=0
XRB3_14 rb3_13 rb3_14 GND rppd w=1u l=11.14u m=1 b=0
XRB3_15 rb3_14 rb3_15 GND rppd w=1u l=11.14u m=1 b=0
XRB3_16 rb3_15 rb3_16 GND rppd w=1u l=11.14u m=1 b=0
XRB3_17 rb3_16 rb3_17 GND rppd w=1u l=11.14u m=1 b=0
XRB3_18 rb3_17 rb3_18 GND rppd w=1u l=11.14u m=1 b=0
XRB3_19 rb3_18 rb3_19 GND rppd w=1u l=11.14u m=1 b=0
XRB3_20 rb3_19 rb3_20 GND rppd w=1u l=11.14u m=1 b=0
XRB3_21 rb3_20 rb3_21 GND rppd w=1u l=11.14u m=1 b=0
XRB3_22 rb3_21 rb3_22 GND rppd w=1u l=11.14u m=1 b=0
XRB3_23 rb3_22 rb3_23 GND rppd w=1u l=11.14u m=1 b=0
XRB3_24 rb3_23 rb3_24 GND rppd w=1u l=11.14u m=1 b=0
XRB3_25 rb3_24 rb3_25 GND rppd w=1u l=11.14u m=1 b=0
XRB3_26 rb3_25 rb3_26 GND rppd w=1u l=11.14u m=1 b=0
XRB3_27 rb3_26 rb3_27 GND rppd w=1u l=11.14u m=1 b=0
XRB3_28 rb3_27 rb3_28 GND rppd w=1u l=11.14u m=1 b=0
XRB3_29 rb3_28 rb3_29 GND rppd w=1u l=11.14u m=1 b=0
XRB3_30 rb3_29 b3x GND rppd w=1u l=11.14u m=1 b=0

* bias rail, switched by PD
XMBH vbias pdi VCC VCC sg13_hv_pmos w=20u l=0.45u ng=2 m=1
XMBD vbias pdi GND GND sg13_hv_nmos w=1u l=0.45u ng=1 m=1

* PTAT core, delta VBE of 1 to 16 across XRP, rppd like RL; QA and QB as 2
* and 8 devices, since the kit draws each npn13G2's area error afresh whatever
* its Nx
XQA_1 na na GND GND npn13G2 Nx=1
XQA_2 na na GND GND npn13G2 Nx=1
XQB_1 nb na eb GND npn13G2 Nx=4
XQB_2 nb na eb GND npn13G2 Nx=4
XQB_3 nb na eb GND npn13G2 Nx=4
XQB_4 nb na eb GND npn13G2 Nx=4
XQB_5 nb na eb GND npn13G2 Nx=4
XQB_6 nb na eb GND npn13G2 Nx=4
XQB_7 nb na eb GND npn13G2 Nx=4
XQB_8 nb na eb GND npn13G2 Nx=4
XRP eb GND GND rppd w=1u l=19.9u m=1 b=0
XMPA na nb vbias vbias sg13_hv_pmos w=40u l=1u ng=4 m=1
XMPB nb nb vbias vbias sg13_hv_pmos w=40u l=1u ng=4 m=1
XMPC b3 nb vbias vbias sg13_hv_pmos w=200u l=1u ng=20 m=1

* bias loop: Q1's drop on RL held to a copy of the PTAT current on RR, by a
* pair that steers current into Q3's base
XMPR nr nb vbias vbias sg13_hv_pmos w=30u l=1u ng=3 m=1
XMNR nr nr GND GND sg13_hv_nmos w=20u l=2u ng=4 m=1
XMNS vr nr GND GND sg13_hv_nmos w=20u l=2u ng=4 m=1
XMNT st nr GND GND sg13_hv_nmos w=1.88u l=1u ng=1 m=1
XRR_1 vcore rr_1 GND rppd w=1u l=7.9u m=1 b=0
XRR_2 rr_1 rr_2 GND rppd w=1u l=7.9u m=1 b=0
XRR_3 rr_2 rr_3 GND rppd w=1u l=7.9u m=1 b=0
XRR_4 rr_3 rr_4 GND rppd w=1u l=7.9u m=1 b=0
XRR_5 rr_4 rr_5 GND rppd w=1u l=7.9u m=1 b=0
XRR_6 rr_5 rr_6 GND rppd w=1u l=7.9u m=1 b=0
XRR_7 rr_6 rr_7 GND rppd w=1u l=7.9u m=1 b=0
XRR_8 rr_7 rr_8 GND rppd w=1u l=7.9u m=1 b=0
XRR_9 rr_8 rr_9 GND rppd w=1u l=7.9u m=1 b=0
XRR_10 rr_9 rr_10 GND rppd w=1u l=7.9u m=1 b=0
XRR_11 rr_10 rr_11 GND rppd w=1u l=7.9u m=1 b=0
XRR_12 rr_11 rr_12 GND rppd w=1u l=7.9u m=1 b=0
XRR_13 rr_12 rr_13 GND rppd w=1u l=7.9u m=1 b=0
XRR_14 rr_13 rr_14 GND rppd w=1u l=7.9u m=1 b=0
XRR_15 rr_14 rr_15 GND rppd w=1u l=7.9u m=1 b=0
XRR_16 rr_15 vr GND rppd w=1u l=7.9u m=1 b=0
XRSF c1 cs1 GND rhigh w=0.5u l=19u m=1 b=0
XMA b3x cs1 st GND sg13_hv_nmos w=10u l=2u ng=2 m=1
XMB db vr st GND sg13_hv_nmos w=10u l=2u ng=2 m=1
XMLA b3x db vbias vbias sg13_hv_pmos w=8u l=2u ng=1 m=1
XMLB db db vbias vbias sg13_hv_pmos w=8u l=2u ng=1 m=1

* start-up, pulls nb down while the core mirror carries no current
XMSU nb ksb GND GND sg13_hv_nmos w=1u l=1u ng=1 m=1
XMKI ksb ks vbias vbias sg13_hv_pmos w=0.5u l=2u ng=1 m=1
XMKJ ksb ks GND GND sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMKS ks nb vbias vbias sg13_hv_pmos w=20u l=1u ng=2 m=1
XRKS ks GND GND rhigh w=0.5u l=55.8u m=1 b=0

* header control, soft start released by the sensed Q1 base
XMHU hg en VCC VCC sg13_hv_pmos w=20u l=0.45u ng=2 m=1
XMCL GND GND hg GND sg13_hv_nmos w=10u l=0.45u ng=1 m=1
XMHL hg GND VCC VCC sg13_hv_pmos w=0.5u l=10u ng=1 m=1
XCSS VCC hg cap_cmim w=25.82u l=25.82u m=1
XRSN b1 bs GND rppd w=0.5u l=19.19u m=1 b=0
XQS cs bs es GND npn13G2 Nx=1
XRSE es GND GND rppd w=0.5u l=9.46u m=1 b=0
XMSD cs cs vbias vbias sg13_hv_pmos w=2u l=1u ng=1 m=1
XMSO en cs vbias vbias sg13_hv_pmos w=2u l=1u ng=1 m=1
XREN en GND GND rhigh w=0.5u l=111.62u m=1 b=0
XMS1 hs en GND GND sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XMEP enb en VCC VCC sg13_hv_pmos w=1u l=0.45u ng=1 m=1
XMEN enb en GND GND sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMCE vcore enb GND GND sg13_hv_nmos w=2u l=0.45u ng=1 m=1
XRSS hg hs GND rhigh w=0.5u l=11.16u m=1 b=0

* partial VCC dips: below the hv PMOS threshold XMEP cannot raise enb, so
* XRENB does once en has fallen, and XMHN then lifts hg to within an nmos
* threshold of VCC, so the header comes back off when VCC returns
XRENB VCC enb GND rhigh w=0.5u l=111.62u m=1 b=0
XMHN VCC enb hg GND sg13_hv_nmos w=20u l=0.45u ng=2 m=1

.ends lna_feedback
