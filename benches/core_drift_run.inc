* Control block of the core drift decks, included in their .control section. The deck sets
* sweep_name and sweep_points (the reference point first, then the two ends) and sweep_temp:
* 1 steps the temperature, 0 the supply vsup. Each point is read once settled (settle.inc);
* the drifts are the two ends against the reference.
let rise_budget = 120
let preset_rises = 1
let settle_tolerance = 2e-4
let run_end = 1.3m
let period = vector(3)
let vc_settled = vector(3)
let settled_points = 0
let index = 0
foreach point $sweep_points
  if sweep_temp = 1
    option temp=$point
  else
    alter vsup $point
  end
.include settle.inc
  let period[index] = settled_period
  let vc_settled[index] = settled_vc
  let settled_points = settled_points + agreed
  let index = index + 1
end

if settled_points < 3
  echo "Error: a $sweep_name point did not settle, so no drift is read"
else
  let index = 0
  while index < 3
    let period_us = 1e6*period[index]
    let vc_v = vc_settled[index]
    print period_us vc_v
    let index = index + 1
  end
  let drift_pct = 100*(period[1]/period[0] - 1)
  print drift_pct
  let drift_pct = 100*(period[2]/period[0] - 1)
  print drift_pct
end
rusage time
