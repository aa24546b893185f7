* pair bench: prim_pair input offset, one sample
* Generated from xschem/pair_tb.sch by make benches. Edit the testbench, not this file.
**.subckt pair_tb
x1 DA DB GA GB S 0 prim_pair
VDA DA 0 {vdd-1}
VDB DB 0 {vdd-1}
VCM GB 0 {vdd/2}
VID GA GB 0
ITAIL S 0 10u
**** begin user architecture code


* Both drains are held at vdd - 1 V, as a pfet mirror load would hold them,
* so that the offset is the pair's alone. The sweep covers +-50 mV, beyond
* ten sigma of a sample, and the offset is interpolated linearly between the
* two steps where the drain currents cross. A crossing outside the sweep
* ends in an ngspice error, which voids the run, rather than a wrong figure.
* The supply below is for runs by hand. signoff sets vdd at each corner.
.param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.dc VID -50m 50m 0.5m
.control
run
let unbalance = i(vdb) - i(vda)
let vid = v(ga) - v(gb)
let k = mean(unbalance lt 0) * length(unbalance) - 1
let vos_mv = 1000 * (vid[k] - unbalance[k] * (vid[k+1] - vid[k]) / (unbalance[k+1] - unbalance[k]))
echo vos_mv = $&vos_mv
.endc


**** end user architecture code
**.ends

* expanding   symbol:  prim_pair.sym # of pins=6
.subckt prim_pair DA DB GA GB S B
*.iopin DA
*.iopin DB
*.ipin GA
*.ipin GB
*.iopin S
*.iopin B
XM1 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 B B S B sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

.end
