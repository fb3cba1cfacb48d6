* transient of each range in $ranges (0 fine, 1 coarse) with START first, and its path record
* The deck sets fine_tin and fine_end. In lsb, T_in covers 63 units at 2.5 times the nominal T_u (250 ps fine, 1000 ps coarse) and the seven
* stages' own delays (8.5 to 14 ns at ss_cold), so START takes every D track at any corner, and
* each transient ends at least 5 ns after the P edge leaves stage0 at that T_u.
* Range and input move by alter, because alterparam needs a reset that parses the whole
* netlist again, which costs more than the transient.
.control
let supply = @vdd[dc]
let start_pwl = @vsta[pwl]
let t_start = start_pwl[2]
foreach r $ranges
  if $r = 0
    set rname = fine
    alter @vrng[dc] = 0
    let t_stop = t_start + $fine_tin
    set t_end = $fine_end
  else
    set rname = coarse
    alter @vrng[dc] = $&supply
    let t_stop = t_start + 80n
    set t_end = 116n
  end
  let t_top = t_stop + 0.1n
  alter @vsto[pwl] = [ 0 0 $&t_stop 0 $&t_top $&supply ]
  tran 100p $t_end
  let half = v(vdd)[0]/2
  meas tran edge_start WHEN v(start)=$&half RISE=1
  meas tran edge_stop WHEN v(stop)=$&half RISE=1
  meas tran edge_d WHEN v(xdut.d0)=$&half RISE=1 TD=$&edge_start
  meas tran edge_p WHEN v(xdut.p0)=$&half RISE=1 TD=$&edge_stop
  let last = length(v(g6)) - 1
  let a6 = v(g6)[last]
  let a5 = v(g5)[last]
  let a4 = v(g4)[last]
  let a3 = v(g3)[last]
  let a2 = v(g2)[last]
  let a1 = v(g1)[last]
  let a0 = v(g0)[last]
  let vdd_run = v(vdd)[0]
  echo "rec lsb range=$rname t_start=$&edge_start t_stop=$&edge_stop t_d=$&edge_d t_p=$&edge_p vdd=$&vdd_run qa6=$&a6 qa5=$&a5 qa4=$&a4 qa3=$&a3 qa2=$&a2 qa1=$&a1 qa0=$&a0"
  destroy all
end
.endc
