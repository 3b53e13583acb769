* a device that already carries m, a finger beside it, and dummies with both ends on one net
.subckt counted d g s vss
X1 d g s vss sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=1.5u w=1u l=0.13u pre_layout=0 m=2
X2 s g d vss sg13_lv_nmos ad=0.4p pd=2u as=0.1p ps=0.5u w=1u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.75u l=0.13u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.3p pd=3u as=0.5p
+ ps=5u w=0.75u l=0.13u pre_layout=0
.ends counted
