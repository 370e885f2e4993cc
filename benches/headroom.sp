* kolgmc headroom: IN swept by +-0.3 V about mid-rail at the best code
* Typed out by benches/gen_headroom.py; edit the script, not this file.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xtop.ins)
save v(xtop.vcm)
save v(xtop.a)
save v(xtop.b)
save v(out)
save v(xtop.vc)
save v(xtop.vcraw)
save v(xtop.xdac.v_r)
save v(xtop.nls)
save v(xtop.xbiquad.xg1.vx)
save v(xtop.xbiquad.xg1.vy)
save v(xtop.xbiquad.xg1.vs)
save v(xtop.xbiquad.xg1.y)
save v(xtop.xbiquad.xg1.pc)
save v(xtop.xbiquad.xg2.vx)
save v(xtop.xbiquad.xg2.vy)
save v(xtop.xbiquad.xg2.vs)
save v(xtop.xbiquad.xg2.y)
save v(xtop.xbiquad.xg2.pc)
save v(xtop.xbiquad.xg3.vx)
save v(xtop.xbiquad.xg3.vy)
save v(xtop.xbiquad.xg3.vs)
save v(xtop.xbiquad.xg3.y)
save v(xtop.xbiquad.xg3.pc)
save @m.xtop.xshin.xmns.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xshin.xmns.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xshcm.xmns.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xshcm.xmns.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xoutbuf.xms1.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xoutbuf.xms1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg1.xm10.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg1.xm10.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg1.xm13.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg1.xm13.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg1.xsink_s1.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg1.xsink_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg1.xq2_s1.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg1.xq2_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg1.xq3_s1.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg1.xq3_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg1.xm6c_s1.msky130_fd_pr__pfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg1.xm6c_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg1.xm8c_s1.msky130_fd_pr__pfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg1.xm8c_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg1.xm6_s1.msky130_fd_pr__pfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg1.xm6_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg1.xm8_s1.msky130_fd_pr__pfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg1.xm8_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg2.xm10.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg2.xm10.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg2.xm13.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg2.xm13.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg2.xsink_s1.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg2.xsink_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg2.xq2_s1.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg2.xq2_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg2.xq3_s1.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg2.xq3_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg2.xm6c_s1.msky130_fd_pr__pfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg2.xm6c_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg2.xm8c_s1.msky130_fd_pr__pfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg2.xm8c_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg2.xm6_s1.msky130_fd_pr__pfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg2.xm6_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg2.xm8_s1.msky130_fd_pr__pfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg2.xm8_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg3.xm10.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg3.xm10.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg3.xm13.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg3.xm13.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg3.xsink_s1.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg3.xsink_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg3.xq2_s1.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg3.xq2_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg3.xq3_s1.msky130_fd_pr__nfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg3.xq3_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg3.xm6c_s1.msky130_fd_pr__pfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg3.xm6c_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg3.xm8c_s1.msky130_fd_pr__pfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg3.xm8c_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg3.xm6_s1.msky130_fd_pr__pfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg3.xm6_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save @m.xtop.xbiquad.xg3.xm8_s1.msky130_fd_pr__pfet_g5v0d10v5[vds]
save @m.xtop.xbiquad.xg3.xm8_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let mid = @vsup[dc]/2
let low = mid - 0.3
let high = mid + 0.3
dc vsig $&low $&high 0.01
wrdata headroom_0.txt v(xtop.ins) v(xtop.vcm) v(xtop.a) v(xtop.b) v(out) v(xtop.vc) v(xtop.vcraw) v(xtop.xdac.v_r)
wrdata headroom_1.txt v(xtop.nls) v(xtop.xbiquad.xg1.vx) v(xtop.xbiquad.xg1.vy) v(xtop.xbiquad.xg1.vs) v(xtop.xbiquad.xg1.y) v(xtop.xbiquad.xg1.pc) v(xtop.xbiquad.xg2.vx) v(xtop.xbiquad.xg2.vy)
wrdata headroom_2.txt v(xtop.xbiquad.xg2.vs) v(xtop.xbiquad.xg2.y) v(xtop.xbiquad.xg2.pc) v(xtop.xbiquad.xg3.vx) v(xtop.xbiquad.xg3.vy) v(xtop.xbiquad.xg3.vs) v(xtop.xbiquad.xg3.y) v(xtop.xbiquad.xg3.pc)
wrdata headroom_3.txt @m.xtop.xshin.xmns.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xshin.xmns.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xtop.xshcm.xmns.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xshcm.xmns.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xtop.xoutbuf.xms1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xoutbuf.xms1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg1.xm10.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg1.xm10.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
wrdata headroom_4.txt @m.xtop.xbiquad.xg1.xm13.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg1.xm13.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg1.xsink_s1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg1.xsink_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg1.xq2_s1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg1.xq2_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg1.xq3_s1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg1.xq3_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
wrdata headroom_5.txt @m.xtop.xbiquad.xg1.xm6c_s1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg1.xm6c_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg1.xm8c_s1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg1.xm8c_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg1.xm6_s1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg1.xm6_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg1.xm8_s1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg1.xm8_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
wrdata headroom_6.txt @m.xtop.xbiquad.xg2.xm10.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg2.xm10.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg2.xm13.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg2.xm13.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg2.xsink_s1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg2.xsink_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg2.xq2_s1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg2.xq2_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
wrdata headroom_7.txt @m.xtop.xbiquad.xg2.xq3_s1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg2.xq3_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg2.xm6c_s1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg2.xm6c_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg2.xm8c_s1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg2.xm8c_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg2.xm6_s1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg2.xm6_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
wrdata headroom_8.txt @m.xtop.xbiquad.xg2.xm8_s1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg2.xm8_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg3.xm10.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg3.xm10.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg3.xm13.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg3.xm13.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg3.xsink_s1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg3.xsink_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
wrdata headroom_9.txt @m.xtop.xbiquad.xg3.xq2_s1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg3.xq2_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg3.xq3_s1.msky130_fd_pr__nfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg3.xq3_s1.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg3.xm6c_s1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg3.xm6c_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg3.xm8c_s1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg3.xm8c_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
wrdata headroom_10.txt @m.xtop.xbiquad.xg3.xm6_s1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg3.xm6_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xtop.xbiquad.xg3.xm8_s1.msky130_fd_pr__pfet_g5v0d10v5[vds] @m.xtop.xbiquad.xg3.xm8_s1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
.endc
