operating point: node levels and device parameters at the end of a transient, three cases
.include benches/rig.inc
xload out vterm load

.param iph=0 range=0
iph cath junction dc {iph}
vrange range_drive 0 {range*vdd}
vpd pd_drive 0 0

* lone resistor unit for its value at this corner
vunit unit 0 0.5
xunit unit 0 0 sky130_fd_pr__res_high_po w=1.41 l=3.2

.control
set wr_singlescale
set wr_vecnames

* Devices go by their schematic names, so this bench runs with --schematic
* only. BSIM4's cgg leaves out the overlap capacitances, so cgso, cgdo and
* cgbo are saved too. reset drops the save list, so every run saves again.
set nodes = ( v(in) v(xdut.xamp.d1) v(xdut.xamp.s2) v(xdut.amp_out) v(out) i(vdd) i(vunit) )
set m1 = ( @m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[gmbs] @m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[cgs] @m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[cgb] @m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[cgbo] @m.xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt[capbd] )
set m2 = ( @m.xdut.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt[gmbs] @m.xdut.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xdut.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt[cgs] @m.xdut.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xdut.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt[cgb] @m.xdut.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xdut.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xdut.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt[cgbo] @m.xdut.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt[capbd] )
set follower = ( @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[gmbs] @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[cgs] @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[cgb] @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[cgso] @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[cgdo] @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[cgbo] @m.xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt[capbd] )
set sink = ( @m.xdut.xbuf.xs0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbuf.xs0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbuf.xs0.msky130_fd_pr__nfet_01v8[id] )
set headers = ( @m.xdut.xamp.xh1.msky130_fd_pr__pfet_01v8[gds] @m.xdut.xamp.xh2.msky130_fd_pr__pfet_01v8[gds] )

* 0 uA, high range
save $nodes $m1 $m2 $follower $sink $headers
tran 1n 300n
wrdata op_0u_high.txt $nodes $m1 $m2 $follower $sink $headers

* 50 uA, high range
alterparam iph=50u
reset
save $nodes $m1 $m2 $follower $sink $headers
tran 1n 300n
wrdata op_50u_high.txt $nodes $m1 $m2 $follower $sink $headers

* 200 uA, low range
alterparam iph=200u
alterparam range=1
reset
save $nodes $m1 $m2 $follower $sink $headers
tran 1n 300n
wrdata op_200u_low.txt $nodes $m1 $m2 $follower $sink $headers
.endc
.end
