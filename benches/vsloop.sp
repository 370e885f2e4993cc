* kolgmc vsloop: loop gain of each transconductor's V_S loop, opened at its feedback gates
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @vsig[acmag] = 0
foreach stage g1 g2 g3
  alter @v.xtop.xbiquad.xg1.vinj[acmag] = 0
  alter @v.xtop.xbiquad.xg2.vinj[acmag] = 0
  alter @v.xtop.xbiquad.xg3.vinj[acmag] = 0
  alter @v.xtop.xbiquad.x{$stage}.vinj[acmag] = 1
  ac dec 20 10k 2g
  wrdata vsloop_{$stage}_ret.txt v(xtop.xbiquad.x{$stage}.vs)
  wrdata vsloop_{$stage}_inj.txt v(xtop.xbiquad.x{$stage}.fbx)
  destroy all
end
.endc
