* One off state of the standby deck, read over the last half of its off_time: the core must
* have stopped (clk and en_a low, vc discharged), and the current must have settled, the
* means of the last two quarters within 2% or 1 nA. The current is vdda's and ibias's, and the
* seven fuse sense cells' and the clk squarer's on vccd (the logic is RTL, so draws none here).
  let points = length(time)
  let off_stop = time[points - 1]
  let quarter = off_time/4
  let from_early = off_stop - 2*quarter
  let from_late = off_stop - quarter
  let idda = -i(vsa) + i(vibias) - i(vsc)
  let early_na = -1
  let late_na = -1
  meas tran early_na avg idda from=$&from_early to=$&from_late
  meas tran late_na avg idda from=$&from_late to=$&off_stop
  meas tran clk_top max v(clk) from=$&from_early to=$&off_stop
  meas tran en_a_top max v(en_a) from=$&from_early to=$&off_stop
  meas tran vc_top max v(xcore.vc) from=$&from_early to=$&off_stop
  let early_na = 1e9*early_na
  let late_na = 1e9*late_na
  let current_move = abs(late_na - early_na)
  let current_allowed = 0.02*abs(late_na)
  if current_allowed < 1
    let current_allowed = 1
  end
  if clk_top > 0.1
    echo "Error: clk is not held low in off state $&mode"
  else
    if en_a_top > 0.1
      echo "Error: en_a is not held low in off state $&mode"
    else
      if vc_top > 0.05
        echo "Error: vc is not discharged in off state $&mode"
      else
        if current_move > current_allowed
          echo "Error: the off current of state $&mode still moves, $&early_na then $&late_na nA"
        else
          let disabled[mode] = late_na
          let defined = defined + 1
          echo "standby: off state $&mode (0 reset, 1 en, 2 pd, 3 por_n), vdda, ibias and sense cells $&late_na nA"
        end
      end
    end
  end
