* mirror bench: prim_mirror copy error, OUT 1.2 V to VDD
* Generated from xschem/mirror_tb.sch by make benches. Edit the testbench, not this file.
**.subckt mirror_tb
x1 IREF OUT VCAS 0 prim_mirror
VDD VDD 0 {vdd}
IIN VDD IREF 10u
VCAS VCAS 0 2.05
VOUT OUT 0 1.2
**** begin user architecture code


* VCAS is held by a source at 2.05 V rather than a bias branch of kit devices,
* because the DAC's bias branch is not drawn yet. At OUT = 1.2 V this value
* keeps both sources and both cascodes of the extracted mirror saturated at
* tt, ss (3.0 V, 125 C) and ff (3.6 V, -40 C), with at least 0.12 V of
* vds - vdsat (the output source at ss). benches/mirror_op.py prints them.
* The supply below is for runs by hand. signoff sets vdd at each corner.
.param vdd=3.3
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.dc VOUT 1.2 {vdd} 0.01
.control
run
let error_pct = 100 * abs(-i(vout) / @iin[dc] - 1)
let worst = vecmax(error_pct)
echo copy_error_pct = $&worst
.endc


**** end user architecture code
**.ends

* expanding   symbol:  prim_mirror.sym # of pins=4
.subckt prim_mirror IREF OUT VCAS VSS
*.iopin IREF
*.iopin OUT
*.ipin VCAS
*.iopin VSS
XM1 nref IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 nout IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 IREF VCAS nref VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=3 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM4 OUT VCAS nout VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=3 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM5 VSS IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=10 W=5.4 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2)
+ * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

.end
