* uwb_rf_switch: written by tupra from cells/uwb_rf_switch.tcl; do not edit
.subckt uwb_rf_switch rfin rfout gs gsh vss
XMseries rfin gs rfout vss sg13_lv_nmos w=48u l=0.13u ng=16
XMshunt rfout gsh vss vss sg13_lv_nmos w=24u l=0.13u ng=8
XMdummy_series1 vss vss rfin vss sg13_lv_nmos w=3u l=0.13u ng=1
XMdummy_series2 rfin vss vss vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends uwb_rf_switch
