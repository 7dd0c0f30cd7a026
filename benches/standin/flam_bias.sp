* Flam bias stand-in: ideal sinks and supply-ratio levels
.subckt flam_bias vdd vss en iu_cp iu_ring vlo vmid vhi vwl vwh
Icp iu_cp vss 4u
Iring iu_ring vss 10u
Elo vlo vss vdd vss {2/7}
Emid vmid vss vdd vss 0.5
Ehi vhi vss vdd vss {5/7}
Ewl vwl vss vdd vss 0.3
Ewh vwh vss vdd vss 0.7
.ends flam_bias
