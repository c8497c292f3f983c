* A change arc's output dips when, once within the rail tolerance of the expected value
* (ocross), it leaves it again (oback, its farthest point after that). A still arc's disturbance
* is the output's largest distance from the stored value on either side, as a share of the
* supply.
    let dipped = 0
    if change > 0
      if ocross > 0
        if abs(oback - qexp * vdd) > railtol * vdd
          let dipped = 1
        end
      end
    end
    let dist = 0
    if change = 0
      let dist = abs(omax - qstore * vdd)
      if abs(omin - qstore * vdd) > dist
        let dist = abs(omin - qstore * vdd)
      end
      let dist = dist / vdd
    end
* The output must hold the stored value before the arc's first edge and end within the rail
* tolerance of the expected value (pass-fail). A change arc must also switch no later than the
* pushout limit and never leave the rail tolerance once inside it, and a still arc must move by
* no more than the rail tolerance (pushout, or disturbance).
    if abs(qpre - qstore * vdd) > railtol * vdd
      let store_ok = 0
    end
    let pass_pf = 0
    if abs(qend - qexp * vdd) <= railtol * vdd
      let pass_pf = 1
    end
    let pass_po = 0
    if pass_pf > 0
      if change > 0
        if tcq > 0
          if tcq <= pushmax * tcqref
            if dipped = 0
              let pass_po = 1
            end
          end
        end
      else
        if dist <= railtol
          let pass_po = 1
        end
      end
    end
