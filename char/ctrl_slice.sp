* orata_ctrl SYNC slice: delay from PH to SYNC against late ARMEN and late arm
.include build/corners/tt.spice
.include cir/orata_ctrl.sp
.options klu

vdd vdd 0 {vdd}
vss vss 0 0
vrst rstn 0 pwl(0 0 0.3n 0 0.36n {vdd})
vrsti rsti 0 pwl(0 {vdd} 0.3n {vdd} 0.36n 0)
vph sph 0 pulse(0 {vdd} 2n 60p 60p 1n 4n)
xtie vss vss vdd vdd hi lo sky130_fd_sc_hd__conb_1

* One armed slice on a bus with seven idle pull-downs, keeper and precharge, as in
* orata_ctrl. The late signal comes from its own source about lead ps before PH.
xpnone0 sph vss vss vdd vdd phnone0 sky130_fd_sc_hd__buf_2
xwnone0 phnone0 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
vsnone0 snone0 0 pulse(0 {vdd} 1970p 60p 60p 1n 4n)
xbnone0 snone0 vss vss vdd vdd latenone0 sky130_fd_sc_hd__buf_1
xinone0 latenone0 vss vss vdd vdd latennone0 sky130_fd_sc_hd__inv_1
xdecnone0 lo lo vss vss vdd vdd armnone0 sky130_fd_sc_hd__nor2_1
xennone0 hi hi vss vss vdd vdd armennone0 sky130_fd_sc_hd__and2_2
xloadnone00 lo lo armennone0 vss vss vdd vdd ncnone00 sky130_fd_sc_hd__and3_1
xloadnone01 lo lo armennone0 vss vss vdd vdd ncnone01 sky130_fd_sc_hd__and3_1
xloadnone02 lo lo armennone0 vss vss vdd vdd ncnone02 sky130_fd_sc_hd__and3_1
xloadnone03 lo lo armennone0 vss vss vdd vdd ncnone03 sky130_fd_sc_hd__and3_1
xloadnone04 lo lo armennone0 vss vss vdd vdd ncnone04 sky130_fd_sc_hd__and3_1
xloadnone05 lo lo armennone0 vss vss vdd vdd ncnone05 sky130_fd_sc_hd__and3_1
xloadnone06 lo lo armennone0 vss vss vdd vdd ncnone06 sky130_fd_sc_hd__and3_1
xsnone0 vdd vss rstn hi phnone0 armnone0 armennone0 lo cknone0 busnone0 orata_ctrl_phase
xdnone00 hi lo vss vss vdd vdd busnone0 sky130_fd_sc_hd__einvp_1
xdnone01 hi lo vss vss vdd vdd busnone0 sky130_fd_sc_hd__einvp_1
xdnone02 hi lo vss vss vdd vdd busnone0 sky130_fd_sc_hd__einvp_1
xdnone03 hi lo vss vss vdd vdd busnone0 sky130_fd_sc_hd__einvp_1
xdnone04 hi lo vss vss vdd vdd busnone0 sky130_fd_sc_hd__einvp_1
xdnone05 hi lo vss vss vdd vdd busnone0 sky130_fd_sc_hd__einvp_1
xdnone06 hi lo vss vss vdd vdd busnone0 sky130_fd_sc_hd__einvp_1
xonone0 busnone0 vss vss vdd vdd syncnone0 sky130_fd_sc_hd__clkinv_2
xknone0 syncnone0 rsti vss vss vdd vdd busnone0 sky130_fd_sc_hd__einvn_0
xprenone0 lo rstn vss vss vdd vdd busnone0 sky130_fd_sc_hd__einvn_2
xwonone0 syncnone0 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xlonone0 syncnone0 vss vss vdd vdd znone0 sky130_fd_sc_hd__inv_1
xtonone0 syncnone0 vss vss vdd vdd ynone0 sky130_fd_sc_hd__dlygate4sd1_1
xparmen300 sph vss vss vdd vdd pharmen300 sky130_fd_sc_hd__buf_2
xwarmen300 pharmen300 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
vsarmen300 sarmen300 0 pulse(0 {vdd} 1670p 60p 60p 1n 4n)
xbarmen300 sarmen300 vss vss vdd vdd latearmen300 sky130_fd_sc_hd__buf_1
xiarmen300 latearmen300 vss vss vdd vdd latenarmen300 sky130_fd_sc_hd__inv_1
xdecarmen300 lo lo vss vss vdd vdd armarmen300 sky130_fd_sc_hd__nor2_1
xenarmen300 latearmen300 hi vss vss vdd vdd armenarmen300 sky130_fd_sc_hd__and2_2
xloadarmen3000 lo lo armenarmen300 vss vss vdd vdd ncarmen3000 sky130_fd_sc_hd__and3_1
xloadarmen3001 lo lo armenarmen300 vss vss vdd vdd ncarmen3001 sky130_fd_sc_hd__and3_1
xloadarmen3002 lo lo armenarmen300 vss vss vdd vdd ncarmen3002 sky130_fd_sc_hd__and3_1
xloadarmen3003 lo lo armenarmen300 vss vss vdd vdd ncarmen3003 sky130_fd_sc_hd__and3_1
xloadarmen3004 lo lo armenarmen300 vss vss vdd vdd ncarmen3004 sky130_fd_sc_hd__and3_1
xloadarmen3005 lo lo armenarmen300 vss vss vdd vdd ncarmen3005 sky130_fd_sc_hd__and3_1
xloadarmen3006 lo lo armenarmen300 vss vss vdd vdd ncarmen3006 sky130_fd_sc_hd__and3_1
xsarmen300 vdd vss rstn hi pharmen300 armarmen300 armenarmen300 lo ckarmen300 busarmen300 orata_ctrl_phase
xdarmen3000 hi lo vss vss vdd vdd busarmen300 sky130_fd_sc_hd__einvp_1
xdarmen3001 hi lo vss vss vdd vdd busarmen300 sky130_fd_sc_hd__einvp_1
xdarmen3002 hi lo vss vss vdd vdd busarmen300 sky130_fd_sc_hd__einvp_1
xdarmen3003 hi lo vss vss vdd vdd busarmen300 sky130_fd_sc_hd__einvp_1
xdarmen3004 hi lo vss vss vdd vdd busarmen300 sky130_fd_sc_hd__einvp_1
xdarmen3005 hi lo vss vss vdd vdd busarmen300 sky130_fd_sc_hd__einvp_1
xdarmen3006 hi lo vss vss vdd vdd busarmen300 sky130_fd_sc_hd__einvp_1
xoarmen300 busarmen300 vss vss vdd vdd syncarmen300 sky130_fd_sc_hd__clkinv_2
xkarmen300 syncarmen300 rsti vss vss vdd vdd busarmen300 sky130_fd_sc_hd__einvn_0
xprearmen300 lo rstn vss vss vdd vdd busarmen300 sky130_fd_sc_hd__einvn_2
xwoarmen300 syncarmen300 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xloarmen300 syncarmen300 vss vss vdd vdd zarmen300 sky130_fd_sc_hd__inv_1
xtoarmen300 syncarmen300 vss vss vdd vdd yarmen300 sky130_fd_sc_hd__dlygate4sd1_1
xparmen150 sph vss vss vdd vdd pharmen150 sky130_fd_sc_hd__buf_2
xwarmen150 pharmen150 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
vsarmen150 sarmen150 0 pulse(0 {vdd} 1820p 60p 60p 1n 4n)
xbarmen150 sarmen150 vss vss vdd vdd latearmen150 sky130_fd_sc_hd__buf_1
xiarmen150 latearmen150 vss vss vdd vdd latenarmen150 sky130_fd_sc_hd__inv_1
xdecarmen150 lo lo vss vss vdd vdd armarmen150 sky130_fd_sc_hd__nor2_1
xenarmen150 latearmen150 hi vss vss vdd vdd armenarmen150 sky130_fd_sc_hd__and2_2
xloadarmen1500 lo lo armenarmen150 vss vss vdd vdd ncarmen1500 sky130_fd_sc_hd__and3_1
xloadarmen1501 lo lo armenarmen150 vss vss vdd vdd ncarmen1501 sky130_fd_sc_hd__and3_1
xloadarmen1502 lo lo armenarmen150 vss vss vdd vdd ncarmen1502 sky130_fd_sc_hd__and3_1
xloadarmen1503 lo lo armenarmen150 vss vss vdd vdd ncarmen1503 sky130_fd_sc_hd__and3_1
xloadarmen1504 lo lo armenarmen150 vss vss vdd vdd ncarmen1504 sky130_fd_sc_hd__and3_1
xloadarmen1505 lo lo armenarmen150 vss vss vdd vdd ncarmen1505 sky130_fd_sc_hd__and3_1
xloadarmen1506 lo lo armenarmen150 vss vss vdd vdd ncarmen1506 sky130_fd_sc_hd__and3_1
xsarmen150 vdd vss rstn hi pharmen150 armarmen150 armenarmen150 lo ckarmen150 busarmen150 orata_ctrl_phase
xdarmen1500 hi lo vss vss vdd vdd busarmen150 sky130_fd_sc_hd__einvp_1
xdarmen1501 hi lo vss vss vdd vdd busarmen150 sky130_fd_sc_hd__einvp_1
xdarmen1502 hi lo vss vss vdd vdd busarmen150 sky130_fd_sc_hd__einvp_1
xdarmen1503 hi lo vss vss vdd vdd busarmen150 sky130_fd_sc_hd__einvp_1
xdarmen1504 hi lo vss vss vdd vdd busarmen150 sky130_fd_sc_hd__einvp_1
xdarmen1505 hi lo vss vss vdd vdd busarmen150 sky130_fd_sc_hd__einvp_1
xdarmen1506 hi lo vss vss vdd vdd busarmen150 sky130_fd_sc_hd__einvp_1
xoarmen150 busarmen150 vss vss vdd vdd syncarmen150 sky130_fd_sc_hd__clkinv_2
xkarmen150 syncarmen150 rsti vss vss vdd vdd busarmen150 sky130_fd_sc_hd__einvn_0
xprearmen150 lo rstn vss vss vdd vdd busarmen150 sky130_fd_sc_hd__einvn_2
xwoarmen150 syncarmen150 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xloarmen150 syncarmen150 vss vss vdd vdd zarmen150 sky130_fd_sc_hd__inv_1
xtoarmen150 syncarmen150 vss vss vdd vdd yarmen150 sky130_fd_sc_hd__dlygate4sd1_1
xparmen100 sph vss vss vdd vdd pharmen100 sky130_fd_sc_hd__buf_2
xwarmen100 pharmen100 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
vsarmen100 sarmen100 0 pulse(0 {vdd} 1870p 60p 60p 1n 4n)
xbarmen100 sarmen100 vss vss vdd vdd latearmen100 sky130_fd_sc_hd__buf_1
xiarmen100 latearmen100 vss vss vdd vdd latenarmen100 sky130_fd_sc_hd__inv_1
xdecarmen100 lo lo vss vss vdd vdd armarmen100 sky130_fd_sc_hd__nor2_1
xenarmen100 latearmen100 hi vss vss vdd vdd armenarmen100 sky130_fd_sc_hd__and2_2
xloadarmen1000 lo lo armenarmen100 vss vss vdd vdd ncarmen1000 sky130_fd_sc_hd__and3_1
xloadarmen1001 lo lo armenarmen100 vss vss vdd vdd ncarmen1001 sky130_fd_sc_hd__and3_1
xloadarmen1002 lo lo armenarmen100 vss vss vdd vdd ncarmen1002 sky130_fd_sc_hd__and3_1
xloadarmen1003 lo lo armenarmen100 vss vss vdd vdd ncarmen1003 sky130_fd_sc_hd__and3_1
xloadarmen1004 lo lo armenarmen100 vss vss vdd vdd ncarmen1004 sky130_fd_sc_hd__and3_1
xloadarmen1005 lo lo armenarmen100 vss vss vdd vdd ncarmen1005 sky130_fd_sc_hd__and3_1
xloadarmen1006 lo lo armenarmen100 vss vss vdd vdd ncarmen1006 sky130_fd_sc_hd__and3_1
xsarmen100 vdd vss rstn hi pharmen100 armarmen100 armenarmen100 lo ckarmen100 busarmen100 orata_ctrl_phase
xdarmen1000 hi lo vss vss vdd vdd busarmen100 sky130_fd_sc_hd__einvp_1
xdarmen1001 hi lo vss vss vdd vdd busarmen100 sky130_fd_sc_hd__einvp_1
xdarmen1002 hi lo vss vss vdd vdd busarmen100 sky130_fd_sc_hd__einvp_1
xdarmen1003 hi lo vss vss vdd vdd busarmen100 sky130_fd_sc_hd__einvp_1
xdarmen1004 hi lo vss vss vdd vdd busarmen100 sky130_fd_sc_hd__einvp_1
xdarmen1005 hi lo vss vss vdd vdd busarmen100 sky130_fd_sc_hd__einvp_1
xdarmen1006 hi lo vss vss vdd vdd busarmen100 sky130_fd_sc_hd__einvp_1
xoarmen100 busarmen100 vss vss vdd vdd syncarmen100 sky130_fd_sc_hd__clkinv_2
xkarmen100 syncarmen100 rsti vss vss vdd vdd busarmen100 sky130_fd_sc_hd__einvn_0
xprearmen100 lo rstn vss vss vdd vdd busarmen100 sky130_fd_sc_hd__einvn_2
xwoarmen100 syncarmen100 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xloarmen100 syncarmen100 vss vss vdd vdd zarmen100 sky130_fd_sc_hd__inv_1
xtoarmen100 syncarmen100 vss vss vdd vdd yarmen100 sky130_fd_sc_hd__dlygate4sd1_1
xparmen75 sph vss vss vdd vdd pharmen75 sky130_fd_sc_hd__buf_2
xwarmen75 pharmen75 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
vsarmen75 sarmen75 0 pulse(0 {vdd} 1895p 60p 60p 1n 4n)
xbarmen75 sarmen75 vss vss vdd vdd latearmen75 sky130_fd_sc_hd__buf_1
xiarmen75 latearmen75 vss vss vdd vdd latenarmen75 sky130_fd_sc_hd__inv_1
xdecarmen75 lo lo vss vss vdd vdd armarmen75 sky130_fd_sc_hd__nor2_1
xenarmen75 latearmen75 hi vss vss vdd vdd armenarmen75 sky130_fd_sc_hd__and2_2
xloadarmen750 lo lo armenarmen75 vss vss vdd vdd ncarmen750 sky130_fd_sc_hd__and3_1
xloadarmen751 lo lo armenarmen75 vss vss vdd vdd ncarmen751 sky130_fd_sc_hd__and3_1
xloadarmen752 lo lo armenarmen75 vss vss vdd vdd ncarmen752 sky130_fd_sc_hd__and3_1
xloadarmen753 lo lo armenarmen75 vss vss vdd vdd ncarmen753 sky130_fd_sc_hd__and3_1
xloadarmen754 lo lo armenarmen75 vss vss vdd vdd ncarmen754 sky130_fd_sc_hd__and3_1
xloadarmen755 lo lo armenarmen75 vss vss vdd vdd ncarmen755 sky130_fd_sc_hd__and3_1
xloadarmen756 lo lo armenarmen75 vss vss vdd vdd ncarmen756 sky130_fd_sc_hd__and3_1
xsarmen75 vdd vss rstn hi pharmen75 armarmen75 armenarmen75 lo ckarmen75 busarmen75 orata_ctrl_phase
xdarmen750 hi lo vss vss vdd vdd busarmen75 sky130_fd_sc_hd__einvp_1
xdarmen751 hi lo vss vss vdd vdd busarmen75 sky130_fd_sc_hd__einvp_1
xdarmen752 hi lo vss vss vdd vdd busarmen75 sky130_fd_sc_hd__einvp_1
xdarmen753 hi lo vss vss vdd vdd busarmen75 sky130_fd_sc_hd__einvp_1
xdarmen754 hi lo vss vss vdd vdd busarmen75 sky130_fd_sc_hd__einvp_1
xdarmen755 hi lo vss vss vdd vdd busarmen75 sky130_fd_sc_hd__einvp_1
xdarmen756 hi lo vss vss vdd vdd busarmen75 sky130_fd_sc_hd__einvp_1
xoarmen75 busarmen75 vss vss vdd vdd syncarmen75 sky130_fd_sc_hd__clkinv_2
xkarmen75 syncarmen75 rsti vss vss vdd vdd busarmen75 sky130_fd_sc_hd__einvn_0
xprearmen75 lo rstn vss vss vdd vdd busarmen75 sky130_fd_sc_hd__einvn_2
xwoarmen75 syncarmen75 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xloarmen75 syncarmen75 vss vss vdd vdd zarmen75 sky130_fd_sc_hd__inv_1
xtoarmen75 syncarmen75 vss vss vdd vdd yarmen75 sky130_fd_sc_hd__dlygate4sd1_1
xparmen50 sph vss vss vdd vdd pharmen50 sky130_fd_sc_hd__buf_2
xwarmen50 pharmen50 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
vsarmen50 sarmen50 0 pulse(0 {vdd} 1920p 60p 60p 1n 4n)
xbarmen50 sarmen50 vss vss vdd vdd latearmen50 sky130_fd_sc_hd__buf_1
xiarmen50 latearmen50 vss vss vdd vdd latenarmen50 sky130_fd_sc_hd__inv_1
xdecarmen50 lo lo vss vss vdd vdd armarmen50 sky130_fd_sc_hd__nor2_1
xenarmen50 latearmen50 hi vss vss vdd vdd armenarmen50 sky130_fd_sc_hd__and2_2
xloadarmen500 lo lo armenarmen50 vss vss vdd vdd ncarmen500 sky130_fd_sc_hd__and3_1
xloadarmen501 lo lo armenarmen50 vss vss vdd vdd ncarmen501 sky130_fd_sc_hd__and3_1
xloadarmen502 lo lo armenarmen50 vss vss vdd vdd ncarmen502 sky130_fd_sc_hd__and3_1
xloadarmen503 lo lo armenarmen50 vss vss vdd vdd ncarmen503 sky130_fd_sc_hd__and3_1
xloadarmen504 lo lo armenarmen50 vss vss vdd vdd ncarmen504 sky130_fd_sc_hd__and3_1
xloadarmen505 lo lo armenarmen50 vss vss vdd vdd ncarmen505 sky130_fd_sc_hd__and3_1
xloadarmen506 lo lo armenarmen50 vss vss vdd vdd ncarmen506 sky130_fd_sc_hd__and3_1
xsarmen50 vdd vss rstn hi pharmen50 armarmen50 armenarmen50 lo ckarmen50 busarmen50 orata_ctrl_phase
xdarmen500 hi lo vss vss vdd vdd busarmen50 sky130_fd_sc_hd__einvp_1
xdarmen501 hi lo vss vss vdd vdd busarmen50 sky130_fd_sc_hd__einvp_1
xdarmen502 hi lo vss vss vdd vdd busarmen50 sky130_fd_sc_hd__einvp_1
xdarmen503 hi lo vss vss vdd vdd busarmen50 sky130_fd_sc_hd__einvp_1
xdarmen504 hi lo vss vss vdd vdd busarmen50 sky130_fd_sc_hd__einvp_1
xdarmen505 hi lo vss vss vdd vdd busarmen50 sky130_fd_sc_hd__einvp_1
xdarmen506 hi lo vss vss vdd vdd busarmen50 sky130_fd_sc_hd__einvp_1
xoarmen50 busarmen50 vss vss vdd vdd syncarmen50 sky130_fd_sc_hd__clkinv_2
xkarmen50 syncarmen50 rsti vss vss vdd vdd busarmen50 sky130_fd_sc_hd__einvn_0
xprearmen50 lo rstn vss vss vdd vdd busarmen50 sky130_fd_sc_hd__einvn_2
xwoarmen50 syncarmen50 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xloarmen50 syncarmen50 vss vss vdd vdd zarmen50 sky130_fd_sc_hd__inv_1
xtoarmen50 syncarmen50 vss vss vdd vdd yarmen50 sky130_fd_sc_hd__dlygate4sd1_1
xparmen25 sph vss vss vdd vdd pharmen25 sky130_fd_sc_hd__buf_2
xwarmen25 pharmen25 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
vsarmen25 sarmen25 0 pulse(0 {vdd} 1945p 60p 60p 1n 4n)
xbarmen25 sarmen25 vss vss vdd vdd latearmen25 sky130_fd_sc_hd__buf_1
xiarmen25 latearmen25 vss vss vdd vdd latenarmen25 sky130_fd_sc_hd__inv_1
xdecarmen25 lo lo vss vss vdd vdd armarmen25 sky130_fd_sc_hd__nor2_1
xenarmen25 latearmen25 hi vss vss vdd vdd armenarmen25 sky130_fd_sc_hd__and2_2
xloadarmen250 lo lo armenarmen25 vss vss vdd vdd ncarmen250 sky130_fd_sc_hd__and3_1
xloadarmen251 lo lo armenarmen25 vss vss vdd vdd ncarmen251 sky130_fd_sc_hd__and3_1
xloadarmen252 lo lo armenarmen25 vss vss vdd vdd ncarmen252 sky130_fd_sc_hd__and3_1
xloadarmen253 lo lo armenarmen25 vss vss vdd vdd ncarmen253 sky130_fd_sc_hd__and3_1
xloadarmen254 lo lo armenarmen25 vss vss vdd vdd ncarmen254 sky130_fd_sc_hd__and3_1
xloadarmen255 lo lo armenarmen25 vss vss vdd vdd ncarmen255 sky130_fd_sc_hd__and3_1
xloadarmen256 lo lo armenarmen25 vss vss vdd vdd ncarmen256 sky130_fd_sc_hd__and3_1
xsarmen25 vdd vss rstn hi pharmen25 armarmen25 armenarmen25 lo ckarmen25 busarmen25 orata_ctrl_phase
xdarmen250 hi lo vss vss vdd vdd busarmen25 sky130_fd_sc_hd__einvp_1
xdarmen251 hi lo vss vss vdd vdd busarmen25 sky130_fd_sc_hd__einvp_1
xdarmen252 hi lo vss vss vdd vdd busarmen25 sky130_fd_sc_hd__einvp_1
xdarmen253 hi lo vss vss vdd vdd busarmen25 sky130_fd_sc_hd__einvp_1
xdarmen254 hi lo vss vss vdd vdd busarmen25 sky130_fd_sc_hd__einvp_1
xdarmen255 hi lo vss vss vdd vdd busarmen25 sky130_fd_sc_hd__einvp_1
xdarmen256 hi lo vss vss vdd vdd busarmen25 sky130_fd_sc_hd__einvp_1
xoarmen25 busarmen25 vss vss vdd vdd syncarmen25 sky130_fd_sc_hd__clkinv_2
xkarmen25 syncarmen25 rsti vss vss vdd vdd busarmen25 sky130_fd_sc_hd__einvn_0
xprearmen25 lo rstn vss vss vdd vdd busarmen25 sky130_fd_sc_hd__einvn_2
xwoarmen25 syncarmen25 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xloarmen25 syncarmen25 vss vss vdd vdd zarmen25 sky130_fd_sc_hd__inv_1
xtoarmen25 syncarmen25 vss vss vdd vdd yarmen25 sky130_fd_sc_hd__dlygate4sd1_1
xparm300 sph vss vss vdd vdd pharm300 sky130_fd_sc_hd__buf_2
xwarm300 pharm300 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
vsarm300 sarm300 0 pulse(0 {vdd} 1670p 60p 60p 1n 4n)
xbarm300 sarm300 vss vss vdd vdd latearm300 sky130_fd_sc_hd__buf_1
xiarm300 latearm300 vss vss vdd vdd latenarm300 sky130_fd_sc_hd__inv_1
xdecarm300 latenarm300 lo vss vss vdd vdd armarm300 sky130_fd_sc_hd__nor2_1
xenarm300 hi hi vss vss vdd vdd armenarm300 sky130_fd_sc_hd__and2_2
xloadarm3000 lo lo armenarm300 vss vss vdd vdd ncarm3000 sky130_fd_sc_hd__and3_1
xloadarm3001 lo lo armenarm300 vss vss vdd vdd ncarm3001 sky130_fd_sc_hd__and3_1
xloadarm3002 lo lo armenarm300 vss vss vdd vdd ncarm3002 sky130_fd_sc_hd__and3_1
xloadarm3003 lo lo armenarm300 vss vss vdd vdd ncarm3003 sky130_fd_sc_hd__and3_1
xloadarm3004 lo lo armenarm300 vss vss vdd vdd ncarm3004 sky130_fd_sc_hd__and3_1
xloadarm3005 lo lo armenarm300 vss vss vdd vdd ncarm3005 sky130_fd_sc_hd__and3_1
xloadarm3006 lo lo armenarm300 vss vss vdd vdd ncarm3006 sky130_fd_sc_hd__and3_1
xsarm300 vdd vss rstn hi pharm300 armarm300 armenarm300 lo ckarm300 busarm300 orata_ctrl_phase
xdarm3000 hi lo vss vss vdd vdd busarm300 sky130_fd_sc_hd__einvp_1
xdarm3001 hi lo vss vss vdd vdd busarm300 sky130_fd_sc_hd__einvp_1
xdarm3002 hi lo vss vss vdd vdd busarm300 sky130_fd_sc_hd__einvp_1
xdarm3003 hi lo vss vss vdd vdd busarm300 sky130_fd_sc_hd__einvp_1
xdarm3004 hi lo vss vss vdd vdd busarm300 sky130_fd_sc_hd__einvp_1
xdarm3005 hi lo vss vss vdd vdd busarm300 sky130_fd_sc_hd__einvp_1
xdarm3006 hi lo vss vss vdd vdd busarm300 sky130_fd_sc_hd__einvp_1
xoarm300 busarm300 vss vss vdd vdd syncarm300 sky130_fd_sc_hd__clkinv_2
xkarm300 syncarm300 rsti vss vss vdd vdd busarm300 sky130_fd_sc_hd__einvn_0
xprearm300 lo rstn vss vss vdd vdd busarm300 sky130_fd_sc_hd__einvn_2
xwoarm300 syncarm300 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xloarm300 syncarm300 vss vss vdd vdd zarm300 sky130_fd_sc_hd__inv_1
xtoarm300 syncarm300 vss vss vdd vdd yarm300 sky130_fd_sc_hd__dlygate4sd1_1
xparm150 sph vss vss vdd vdd pharm150 sky130_fd_sc_hd__buf_2
xwarm150 pharm150 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
vsarm150 sarm150 0 pulse(0 {vdd} 1820p 60p 60p 1n 4n)
xbarm150 sarm150 vss vss vdd vdd latearm150 sky130_fd_sc_hd__buf_1
xiarm150 latearm150 vss vss vdd vdd latenarm150 sky130_fd_sc_hd__inv_1
xdecarm150 latenarm150 lo vss vss vdd vdd armarm150 sky130_fd_sc_hd__nor2_1
xenarm150 hi hi vss vss vdd vdd armenarm150 sky130_fd_sc_hd__and2_2
xloadarm1500 lo lo armenarm150 vss vss vdd vdd ncarm1500 sky130_fd_sc_hd__and3_1
xloadarm1501 lo lo armenarm150 vss vss vdd vdd ncarm1501 sky130_fd_sc_hd__and3_1
xloadarm1502 lo lo armenarm150 vss vss vdd vdd ncarm1502 sky130_fd_sc_hd__and3_1
xloadarm1503 lo lo armenarm150 vss vss vdd vdd ncarm1503 sky130_fd_sc_hd__and3_1
xloadarm1504 lo lo armenarm150 vss vss vdd vdd ncarm1504 sky130_fd_sc_hd__and3_1
xloadarm1505 lo lo armenarm150 vss vss vdd vdd ncarm1505 sky130_fd_sc_hd__and3_1
xloadarm1506 lo lo armenarm150 vss vss vdd vdd ncarm1506 sky130_fd_sc_hd__and3_1
xsarm150 vdd vss rstn hi pharm150 armarm150 armenarm150 lo ckarm150 busarm150 orata_ctrl_phase
xdarm1500 hi lo vss vss vdd vdd busarm150 sky130_fd_sc_hd__einvp_1
xdarm1501 hi lo vss vss vdd vdd busarm150 sky130_fd_sc_hd__einvp_1
xdarm1502 hi lo vss vss vdd vdd busarm150 sky130_fd_sc_hd__einvp_1
xdarm1503 hi lo vss vss vdd vdd busarm150 sky130_fd_sc_hd__einvp_1
xdarm1504 hi lo vss vss vdd vdd busarm150 sky130_fd_sc_hd__einvp_1
xdarm1505 hi lo vss vss vdd vdd busarm150 sky130_fd_sc_hd__einvp_1
xdarm1506 hi lo vss vss vdd vdd busarm150 sky130_fd_sc_hd__einvp_1
xoarm150 busarm150 vss vss vdd vdd syncarm150 sky130_fd_sc_hd__clkinv_2
xkarm150 syncarm150 rsti vss vss vdd vdd busarm150 sky130_fd_sc_hd__einvn_0
xprearm150 lo rstn vss vss vdd vdd busarm150 sky130_fd_sc_hd__einvn_2
xwoarm150 syncarm150 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xloarm150 syncarm150 vss vss vdd vdd zarm150 sky130_fd_sc_hd__inv_1
xtoarm150 syncarm150 vss vss vdd vdd yarm150 sky130_fd_sc_hd__dlygate4sd1_1
xparm100 sph vss vss vdd vdd pharm100 sky130_fd_sc_hd__buf_2
xwarm100 pharm100 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
vsarm100 sarm100 0 pulse(0 {vdd} 1870p 60p 60p 1n 4n)
xbarm100 sarm100 vss vss vdd vdd latearm100 sky130_fd_sc_hd__buf_1
xiarm100 latearm100 vss vss vdd vdd latenarm100 sky130_fd_sc_hd__inv_1
xdecarm100 latenarm100 lo vss vss vdd vdd armarm100 sky130_fd_sc_hd__nor2_1
xenarm100 hi hi vss vss vdd vdd armenarm100 sky130_fd_sc_hd__and2_2
xloadarm1000 lo lo armenarm100 vss vss vdd vdd ncarm1000 sky130_fd_sc_hd__and3_1
xloadarm1001 lo lo armenarm100 vss vss vdd vdd ncarm1001 sky130_fd_sc_hd__and3_1
xloadarm1002 lo lo armenarm100 vss vss vdd vdd ncarm1002 sky130_fd_sc_hd__and3_1
xloadarm1003 lo lo armenarm100 vss vss vdd vdd ncarm1003 sky130_fd_sc_hd__and3_1
xloadarm1004 lo lo armenarm100 vss vss vdd vdd ncarm1004 sky130_fd_sc_hd__and3_1
xloadarm1005 lo lo armenarm100 vss vss vdd vdd ncarm1005 sky130_fd_sc_hd__and3_1
xloadarm1006 lo lo armenarm100 vss vss vdd vdd ncarm1006 sky130_fd_sc_hd__and3_1
xsarm100 vdd vss rstn hi pharm100 armarm100 armenarm100 lo ckarm100 busarm100 orata_ctrl_phase
xdarm1000 hi lo vss vss vdd vdd busarm100 sky130_fd_sc_hd__einvp_1
xdarm1001 hi lo vss vss vdd vdd busarm100 sky130_fd_sc_hd__einvp_1
xdarm1002 hi lo vss vss vdd vdd busarm100 sky130_fd_sc_hd__einvp_1
xdarm1003 hi lo vss vss vdd vdd busarm100 sky130_fd_sc_hd__einvp_1
xdarm1004 hi lo vss vss vdd vdd busarm100 sky130_fd_sc_hd__einvp_1
xdarm1005 hi lo vss vss vdd vdd busarm100 sky130_fd_sc_hd__einvp_1
xdarm1006 hi lo vss vss vdd vdd busarm100 sky130_fd_sc_hd__einvp_1
xoarm100 busarm100 vss vss vdd vdd syncarm100 sky130_fd_sc_hd__clkinv_2
xkarm100 syncarm100 rsti vss vss vdd vdd busarm100 sky130_fd_sc_hd__einvn_0
xprearm100 lo rstn vss vss vdd vdd busarm100 sky130_fd_sc_hd__einvn_2
xwoarm100 syncarm100 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xloarm100 syncarm100 vss vss vdd vdd zarm100 sky130_fd_sc_hd__inv_1
xtoarm100 syncarm100 vss vss vdd vdd yarm100 sky130_fd_sc_hd__dlygate4sd1_1
xparm75 sph vss vss vdd vdd pharm75 sky130_fd_sc_hd__buf_2
xwarm75 pharm75 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
vsarm75 sarm75 0 pulse(0 {vdd} 1895p 60p 60p 1n 4n)
xbarm75 sarm75 vss vss vdd vdd latearm75 sky130_fd_sc_hd__buf_1
xiarm75 latearm75 vss vss vdd vdd latenarm75 sky130_fd_sc_hd__inv_1
xdecarm75 latenarm75 lo vss vss vdd vdd armarm75 sky130_fd_sc_hd__nor2_1
xenarm75 hi hi vss vss vdd vdd armenarm75 sky130_fd_sc_hd__and2_2
xloadarm750 lo lo armenarm75 vss vss vdd vdd ncarm750 sky130_fd_sc_hd__and3_1
xloadarm751 lo lo armenarm75 vss vss vdd vdd ncarm751 sky130_fd_sc_hd__and3_1
xloadarm752 lo lo armenarm75 vss vss vdd vdd ncarm752 sky130_fd_sc_hd__and3_1
xloadarm753 lo lo armenarm75 vss vss vdd vdd ncarm753 sky130_fd_sc_hd__and3_1
xloadarm754 lo lo armenarm75 vss vss vdd vdd ncarm754 sky130_fd_sc_hd__and3_1
xloadarm755 lo lo armenarm75 vss vss vdd vdd ncarm755 sky130_fd_sc_hd__and3_1
xloadarm756 lo lo armenarm75 vss vss vdd vdd ncarm756 sky130_fd_sc_hd__and3_1
xsarm75 vdd vss rstn hi pharm75 armarm75 armenarm75 lo ckarm75 busarm75 orata_ctrl_phase
xdarm750 hi lo vss vss vdd vdd busarm75 sky130_fd_sc_hd__einvp_1
xdarm751 hi lo vss vss vdd vdd busarm75 sky130_fd_sc_hd__einvp_1
xdarm752 hi lo vss vss vdd vdd busarm75 sky130_fd_sc_hd__einvp_1
xdarm753 hi lo vss vss vdd vdd busarm75 sky130_fd_sc_hd__einvp_1
xdarm754 hi lo vss vss vdd vdd busarm75 sky130_fd_sc_hd__einvp_1
xdarm755 hi lo vss vss vdd vdd busarm75 sky130_fd_sc_hd__einvp_1
xdarm756 hi lo vss vss vdd vdd busarm75 sky130_fd_sc_hd__einvp_1
xoarm75 busarm75 vss vss vdd vdd syncarm75 sky130_fd_sc_hd__clkinv_2
xkarm75 syncarm75 rsti vss vss vdd vdd busarm75 sky130_fd_sc_hd__einvn_0
xprearm75 lo rstn vss vss vdd vdd busarm75 sky130_fd_sc_hd__einvn_2
xwoarm75 syncarm75 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xloarm75 syncarm75 vss vss vdd vdd zarm75 sky130_fd_sc_hd__inv_1
xtoarm75 syncarm75 vss vss vdd vdd yarm75 sky130_fd_sc_hd__dlygate4sd1_1
xparm50 sph vss vss vdd vdd pharm50 sky130_fd_sc_hd__buf_2
xwarm50 pharm50 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
vsarm50 sarm50 0 pulse(0 {vdd} 1920p 60p 60p 1n 4n)
xbarm50 sarm50 vss vss vdd vdd latearm50 sky130_fd_sc_hd__buf_1
xiarm50 latearm50 vss vss vdd vdd latenarm50 sky130_fd_sc_hd__inv_1
xdecarm50 latenarm50 lo vss vss vdd vdd armarm50 sky130_fd_sc_hd__nor2_1
xenarm50 hi hi vss vss vdd vdd armenarm50 sky130_fd_sc_hd__and2_2
xloadarm500 lo lo armenarm50 vss vss vdd vdd ncarm500 sky130_fd_sc_hd__and3_1
xloadarm501 lo lo armenarm50 vss vss vdd vdd ncarm501 sky130_fd_sc_hd__and3_1
xloadarm502 lo lo armenarm50 vss vss vdd vdd ncarm502 sky130_fd_sc_hd__and3_1
xloadarm503 lo lo armenarm50 vss vss vdd vdd ncarm503 sky130_fd_sc_hd__and3_1
xloadarm504 lo lo armenarm50 vss vss vdd vdd ncarm504 sky130_fd_sc_hd__and3_1
xloadarm505 lo lo armenarm50 vss vss vdd vdd ncarm505 sky130_fd_sc_hd__and3_1
xloadarm506 lo lo armenarm50 vss vss vdd vdd ncarm506 sky130_fd_sc_hd__and3_1
xsarm50 vdd vss rstn hi pharm50 armarm50 armenarm50 lo ckarm50 busarm50 orata_ctrl_phase
xdarm500 hi lo vss vss vdd vdd busarm50 sky130_fd_sc_hd__einvp_1
xdarm501 hi lo vss vss vdd vdd busarm50 sky130_fd_sc_hd__einvp_1
xdarm502 hi lo vss vss vdd vdd busarm50 sky130_fd_sc_hd__einvp_1
xdarm503 hi lo vss vss vdd vdd busarm50 sky130_fd_sc_hd__einvp_1
xdarm504 hi lo vss vss vdd vdd busarm50 sky130_fd_sc_hd__einvp_1
xdarm505 hi lo vss vss vdd vdd busarm50 sky130_fd_sc_hd__einvp_1
xdarm506 hi lo vss vss vdd vdd busarm50 sky130_fd_sc_hd__einvp_1
xoarm50 busarm50 vss vss vdd vdd syncarm50 sky130_fd_sc_hd__clkinv_2
xkarm50 syncarm50 rsti vss vss vdd vdd busarm50 sky130_fd_sc_hd__einvn_0
xprearm50 lo rstn vss vss vdd vdd busarm50 sky130_fd_sc_hd__einvn_2
xwoarm50 syncarm50 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xloarm50 syncarm50 vss vss vdd vdd zarm50 sky130_fd_sc_hd__inv_1
xtoarm50 syncarm50 vss vss vdd vdd yarm50 sky130_fd_sc_hd__dlygate4sd1_1
xparm25 sph vss vss vdd vdd pharm25 sky130_fd_sc_hd__buf_2
xwarm25 pharm25 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
vsarm25 sarm25 0 pulse(0 {vdd} 1945p 60p 60p 1n 4n)
xbarm25 sarm25 vss vss vdd vdd latearm25 sky130_fd_sc_hd__buf_1
xiarm25 latearm25 vss vss vdd vdd latenarm25 sky130_fd_sc_hd__inv_1
xdecarm25 latenarm25 lo vss vss vdd vdd armarm25 sky130_fd_sc_hd__nor2_1
xenarm25 hi hi vss vss vdd vdd armenarm25 sky130_fd_sc_hd__and2_2
xloadarm250 lo lo armenarm25 vss vss vdd vdd ncarm250 sky130_fd_sc_hd__and3_1
xloadarm251 lo lo armenarm25 vss vss vdd vdd ncarm251 sky130_fd_sc_hd__and3_1
xloadarm252 lo lo armenarm25 vss vss vdd vdd ncarm252 sky130_fd_sc_hd__and3_1
xloadarm253 lo lo armenarm25 vss vss vdd vdd ncarm253 sky130_fd_sc_hd__and3_1
xloadarm254 lo lo armenarm25 vss vss vdd vdd ncarm254 sky130_fd_sc_hd__and3_1
xloadarm255 lo lo armenarm25 vss vss vdd vdd ncarm255 sky130_fd_sc_hd__and3_1
xloadarm256 lo lo armenarm25 vss vss vdd vdd ncarm256 sky130_fd_sc_hd__and3_1
xsarm25 vdd vss rstn hi pharm25 armarm25 armenarm25 lo ckarm25 busarm25 orata_ctrl_phase
xdarm250 hi lo vss vss vdd vdd busarm25 sky130_fd_sc_hd__einvp_1
xdarm251 hi lo vss vss vdd vdd busarm25 sky130_fd_sc_hd__einvp_1
xdarm252 hi lo vss vss vdd vdd busarm25 sky130_fd_sc_hd__einvp_1
xdarm253 hi lo vss vss vdd vdd busarm25 sky130_fd_sc_hd__einvp_1
xdarm254 hi lo vss vss vdd vdd busarm25 sky130_fd_sc_hd__einvp_1
xdarm255 hi lo vss vss vdd vdd busarm25 sky130_fd_sc_hd__einvp_1
xdarm256 hi lo vss vss vdd vdd busarm25 sky130_fd_sc_hd__einvp_1
xoarm25 busarm25 vss vss vdd vdd syncarm25 sky130_fd_sc_hd__clkinv_2
xkarm25 syncarm25 rsti vss vss vdd vdd busarm25 sky130_fd_sc_hd__einvn_0
xprearm25 lo rstn vss vss vdd vdd busarm25 sky130_fd_sc_hd__einvn_2
xwoarm25 syncarm25 vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
xloarm25 syncarm25 vss vss vdd vdd zarm25 sky130_fd_sc_hd__inv_1
xtoarm25 syncarm25 vss vss vdd vdd yarm25 sky130_fd_sc_hd__dlygate4sd1_1

.tran 2p 3n
.meas tran delay_none0 trig v(phnone0) val={vdd/2} rise=1 targ v(syncnone0) val={vdd/2} rise=1
.meas tran lead_armen300 trig v(armenarmen300) val={vdd/2} rise=1 targ v(pharmen300) val={vdd/2} rise=1
.meas tran delay_armen300 trig v(pharmen300) val={vdd/2} rise=1 targ v(syncarmen300) val={vdd/2} rise=1
.meas tran shift_armen300 param='delay_armen300-delay_none0'
.meas tran lead_armen150 trig v(armenarmen150) val={vdd/2} rise=1 targ v(pharmen150) val={vdd/2} rise=1
.meas tran delay_armen150 trig v(pharmen150) val={vdd/2} rise=1 targ v(syncarmen150) val={vdd/2} rise=1
.meas tran shift_armen150 param='delay_armen150-delay_none0'
.meas tran lead_armen100 trig v(armenarmen100) val={vdd/2} rise=1 targ v(pharmen100) val={vdd/2} rise=1
.meas tran delay_armen100 trig v(pharmen100) val={vdd/2} rise=1 targ v(syncarmen100) val={vdd/2} rise=1
.meas tran shift_armen100 param='delay_armen100-delay_none0'
.meas tran lead_armen75 trig v(armenarmen75) val={vdd/2} rise=1 targ v(pharmen75) val={vdd/2} rise=1
.meas tran delay_armen75 trig v(pharmen75) val={vdd/2} rise=1 targ v(syncarmen75) val={vdd/2} rise=1
.meas tran shift_armen75 param='delay_armen75-delay_none0'
.meas tran lead_armen50 trig v(armenarmen50) val={vdd/2} rise=1 targ v(pharmen50) val={vdd/2} rise=1
.meas tran delay_armen50 trig v(pharmen50) val={vdd/2} rise=1 targ v(syncarmen50) val={vdd/2} rise=1
.meas tran shift_armen50 param='delay_armen50-delay_none0'
.meas tran lead_armen25 trig v(armenarmen25) val={vdd/2} rise=1 targ v(pharmen25) val={vdd/2} rise=1
.meas tran delay_armen25 trig v(pharmen25) val={vdd/2} rise=1 targ v(syncarmen25) val={vdd/2} rise=1
.meas tran shift_armen25 param='delay_armen25-delay_none0'
.meas tran lead_arm300 trig v(armarm300) val={vdd/2} rise=1 targ v(pharm300) val={vdd/2} rise=1
.meas tran delay_arm300 trig v(pharm300) val={vdd/2} rise=1 targ v(syncarm300) val={vdd/2} rise=1
.meas tran shift_arm300 param='delay_arm300-delay_none0'
.meas tran lead_arm150 trig v(armarm150) val={vdd/2} rise=1 targ v(pharm150) val={vdd/2} rise=1
.meas tran delay_arm150 trig v(pharm150) val={vdd/2} rise=1 targ v(syncarm150) val={vdd/2} rise=1
.meas tran shift_arm150 param='delay_arm150-delay_none0'
.meas tran lead_arm100 trig v(armarm100) val={vdd/2} rise=1 targ v(pharm100) val={vdd/2} rise=1
.meas tran delay_arm100 trig v(pharm100) val={vdd/2} rise=1 targ v(syncarm100) val={vdd/2} rise=1
.meas tran shift_arm100 param='delay_arm100-delay_none0'
.meas tran lead_arm75 trig v(armarm75) val={vdd/2} rise=1 targ v(pharm75) val={vdd/2} rise=1
.meas tran delay_arm75 trig v(pharm75) val={vdd/2} rise=1 targ v(syncarm75) val={vdd/2} rise=1
.meas tran shift_arm75 param='delay_arm75-delay_none0'
.meas tran lead_arm50 trig v(armarm50) val={vdd/2} rise=1 targ v(pharm50) val={vdd/2} rise=1
.meas tran delay_arm50 trig v(pharm50) val={vdd/2} rise=1 targ v(syncarm50) val={vdd/2} rise=1
.meas tran shift_arm50 param='delay_arm50-delay_none0'
.meas tran lead_arm25 trig v(armarm25) val={vdd/2} rise=1 targ v(pharm25) val={vdd/2} rise=1
.meas tran delay_arm25 trig v(pharm25) val={vdd/2} rise=1 targ v(syncarm25) val={vdd/2} rise=1
.meas tran shift_arm25 param='delay_arm25-delay_none0'
.end
