* kolgmc trim: AC response at every code
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let vd = @vsup[dc]
  alter vt0 dc = vd*($code - 2*floor($code/2))
  alter vt1 dc = vd*(floor($code/2) - 2*floor($code/4))
  alter vt2 dc = vd*(floor($code/4) - 2*floor($code/8))
  alter vt3 dc = vd*(floor($code/8) - 2*floor($code/16))
  alter vt4 dc = vd*floor($code/16)
  ac dec 40 10k 200meg
  wrdata ac_{$code}.txt v(out)
  wrdata nodes_{$code}.txt v(xtop.b) v(xtop.ins) v(in)
  destroy all
end
.endc
