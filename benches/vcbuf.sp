* kolgmc vcbuf: loop gain of the VC buffer, opened at its feedback gates
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @vsig[acmag] = 0
alter @v.xtop.xvcbuf.vinj[acmag] = 1
ac dec 20 1 2g
wrdata vcbuf_ret.txt v(xtop.vc)
wrdata vcbuf_inj.txt v(xtop.xvcbuf.fbx)
.endc
