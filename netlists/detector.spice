* Detector, written by quill-sizer size detector from blocks/detector.toml. Do not edit: size again.

.subckt bias vdd vss ibias

* BETA MULTIPLIER
xdiode ng ng vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xwide pg ng source vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=8
xreference source vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=160.4
xmirror pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=2
xreturn ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=2
xoutput ibias pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=2

* START-UP
xleak1 leak1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20
xleak2 leak2 vss leak1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20
xleak3 leak3 vss leak2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20
xleak4 start vss leak3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20
xsense start ng vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=12
xkick pg start vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends

.subckt avc vdd vss in ibias avc_out

* BIAS AND COUPLING
xreplica ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2.4 m=2
xcbias ibias vss sky130_fd_pr__cap_mim_m3_1 w=15.2 l=15.2
xrbias ibias gate vss sky130_fd_pr__res_xhigh_po w=0.35 l=370
xcouple gate in sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5 m=2

* SQUARE-LAW DEVICE AND LOAD
xm1 drain gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2.4 m=4
xload vdd drain vss sky130_fd_pr__res_xhigh_po w=0.35 l=54.8
xcdrain drain vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 m=2

* FILTER
xrfilter drain filter vss sky130_fd_pr__res_xhigh_po w=0.35 l=412.5
xcfilter filter vss sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
xrout filter avc_out vss sky130_fd_pr__res_xhigh_po w=0.35 l=412.5
xcout avc_out vss sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
.ends

.subckt peak_detector vdd vss avc_out rst nbias hold peak

* BIAS BRANCHES
xrquiet nbias quiet vss sky130_fd_pr__res_xhigh_po w=0.35 l=308.9
xcquiet quiet vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xbiasn psrc quiet vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2.4
xbiasp psrc psrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=3
xcascn pcas quiet vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2.4
xcascp pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20

* FIRST STAGE
xtail tail quiet vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2.4
xina fa avc_out tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=8
xinb fb charge tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=8
xsrca fa psrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=4
xsrcb fb psrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=4
xcasa da pcas fa vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xcasb out1 pcas fb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xmira da da vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 m=2
xmirb out1 da vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20 m=2

* SECOND STAGE
xdrive vopa out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4
xmiller vopa out1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xclamp out1 out1 vopa vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
xsink vopa quiet vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2.4 m=2

* CHARGING STACK
xlimit top psrc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 m=6
xch1 mid vopa top vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8
xch2 charge vopa mid vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16
xzero charge hold vss sky130_fd_pr__res_xhigh_po w=0.35 l=340.1
xcs hold vss sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7 m=3

* MIDPOINT FOLLOWER
xftail fsink quiet vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4
xfgate ftail sensed fsink vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xfa mg hold ftail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=8
xfb mid mid ftail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=8
xfma mg mg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=8
xfmb mid mg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 m=8

* PEAK OUTPUT
xcompare sensed out1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=16
xcompload sensed quiet vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2.4 m=2
xinvp peak sensed vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
xinvn peak sensed vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1

* RESET
xrout1 out1 rst vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2
xrhold hold rst vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=16
xravc avc_out rst vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends

.subckt detector vdd vss in rst avc_out hold peak
xbias vdd vss ibias bias
xavc vdd vss in ibias avc_out avc
xpeak vdd vss avc_out rst ibias hold peak peak_detector
.ends
