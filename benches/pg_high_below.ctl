* ----------------------------------------------------------------------------------------------
* pg_high_below.ctl: longest time PG is high below 1.2 V
* ----------------------------------------------------------------------------------------------
* A .control fragment for the whole-IP decks, after their transient. It needs the saved VRECT
* and PG, the deck's tstop and t_pg0, PG's first rise. Printed: pg_high_below_us, the longest
* stretch after t_pg0 in which PG is above VRECT/2 while VRECT is below 1.2 V (0 if none).
let bad = (v(pg) gt 0.5*v(vrect))*(v(vrect) lt 1.2)*(time gt t_pg0)
let n_bad = length(bad)
let longest = 0
if vecmax(bad) > 0.5
  let edges = bad[1,n_bad - 1] - bad[0,n_bad - 2]
  let n_rise = mean(edges gt 0.5)*length(edges)
  let k = 1
  while k <= n_rise + 0.5
    let m_on = -1
    let m_off = -1
    meas tran m_on when bad=0.5 rise=$&k
    if m_on < 0
      echo "error: the start of PG's stretch $&k below 1.2 V was not found"
      quit 1
    end
    if abs(k - n_rise) < 0.5 and bad[n_bad - 1] > 0.5
      let m_off = tstop
    else
      meas tran m_off when bad=0.5 fall=$&k
    end
    if m_off < 0
      echo "error: the end of PG's stretch $&k below 1.2 V was not found"
      quit 1
    end
    if m_off - m_on > longest
      let longest = m_off - m_on
    end
    let k = k + 1
  end
end
let longest_us = longest*1e6
echo "pg_high_below_us = $&longest_us"
