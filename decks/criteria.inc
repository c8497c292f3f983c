* Q must hold the stored value before the measured edge, end within the rail tolerance of the
* expected value (pass-fail), and also switch no later than the pushout limit (pushout).
    if abs(qpre - (1 - qexp) * vdd) > railtol * vdd
      let store_ok = 0
    end
    let pass_pf = 0
    if abs(qend - qexp * vdd) <= railtol * vdd
      let pass_pf = 1
    end
    let pass_po = 0
    if pass_pf > 0
      if tcq > 0
        if tcq <= pushmax * tcqref
          let pass_po = 1
        end
      end
    end
