* Settle check of the core decks, included once for each operating point ($point). One
* transient, stopped at each clk rise. With preset_rises above 0 the deck's own sequence
* releases preset on that rise: the product holds it for eleven, but the preset switches bring vc
* to vpre within the first, and this check, not the preset, decides when a period is read. With
* preset_rises 0 the logic releases it, seen at a rise as preset below 0.5 V. From the release
* on, each rise compares the mean period of the last 16 periods with that of the 16 before
* them; the point is settled once they agree within settle_tolerance, and the later 16 give its
* period and vc. A point with no such pair within rise_budget rises is an error, and so is a
* clock that stops.
  let rise_times = vector(rise_budget)
  let rise_count = 0
  let release_rise = -1
  let agreed = 0
  let settled_period = 0
  let settled_vc = 0
  if preset_rises > 0
    alter @vpreset_level[pwl] = [ 0 1 1 1 ]
  end
  delete all
  stop when time > 0.5u
  run
  while agreed = 0
    delete all
    stop when v(clk) < 0.5
    resume
    delete all
    stop when v(clk) > 0.9
    resume
    let points = length(time)
    let now = time[points - 1]
    if now >= run_end
      echo "Error: the clock stopped at $point"
      break
    end
    let rise_time = -1
    meas tran rise_time when v(clk)=0.9 rise=last
    if rise_count > 0
      if rise_time <= rise_times[rise_count - 1]
        echo "Error: no new clk rise at $point"
        break
      end
    end
    let rise_times[rise_count] = rise_time
    if preset_rises > 0
      if rise_count = preset_rises - 1
        let release_start = now + 10n
        let release_end = now + 15n
        alter @vpreset_level[pwl] = [ 0 1 $&release_start 1 $&release_end 0 ]
        let release_rise = rise_count
      end
    else
      if release_rise < 0
        if v(preset)[points - 1] < 0.5
          let release_rise = rise_count
        end
      end
    end

    * two runs of 16 periods, both after the release
    let oldest = rise_count - 32
    if release_rise >= 0
      if oldest >= release_rise
        let middle = rise_count - 16
        let mean_early = (rise_times[middle] - rise_times[oldest])/16
        let mean_late = (rise_times[rise_count] - rise_times[middle])/16
        if abs(mean_late/mean_early - 1) <= settle_tolerance
          let window_start = rise_times[middle]
          let window_end = rise_times[rise_count]
          let vc_window = -1
          meas tran vc_window avg v(xcore.vc) from=$&window_start to=$&window_end
          if vc_window <= 0
            echo "Error: no vc average at $point"
            break
          end
          let agreed = 1
          let settled_period = mean_late
          let settled_vc = vc_window
          let settled_rises = rise_count - release_rise
          let mean_change_pct = 100*(mean_late/mean_early - 1)
          echo "settle: $point settled $&settled_rises clk rises after the release, last two means $&mean_early $&mean_late s ($&mean_change_pct %)"
        end
      end
    end
    let rise_count = rise_count + 1
    if rise_count >= rise_budget
      echo "Error: the period at $point did not settle within $&rise_budget clk rises"
      break
    end
  end
  delete all
