* Detector, hand-sized first cut

.subckt bias vdd vss ibias

* BETA MULTIPLIER
xdiode ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2
xwide pg ng source vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=8
xreference source vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=117.6
xmirror pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=5
xreturn ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=5
xoutput ibias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 m=2

* START-UP
xleak1 leak1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xleak2 leak2 vss leak1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xleak3 leak3 vss leak2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xleak4 start vss leak3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xsense start ng vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 m=4
xkick pg start vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1
.ends

.subckt avc vdd vss in ibias avc_out

* BIAS AND COUPLING
xreplica ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.48
xcbias ibias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrbias ibias gate vss sky130_fd_pr__res_xhigh_po w=0.35 l=270
xcouple gate in sky130_fd_pr__cap_mim_m3_1 w=22 l=22 m=2

* SQUARE-LAW DEVICE AND LOAD
xm1 drain gate vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1.48 m=4
xload vdd drain vss sky130_fd_pr__res_xhigh_po w=0.35 l=59.8
xcdrain drain vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 m=3

* FILTER
xrfilter drain filter vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.6
xcfilter filter vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xrout filter avc_out vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.6
xcout avc_out vss sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
.ends

.subckt detector vdd vss in avc_out
xbias vdd vss ibias bias
xavc vdd vss in ibias avc_out avc
.ends
