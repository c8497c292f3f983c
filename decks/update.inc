* TRANSFORMED CLOCK-TO-Q
* u = exp(-(tcq - tcqref) / scale) is close to linear in the offset near both boundaries, and a
* run that fails pass-fail or dips counts as u = 0. A run passes pushout exactly when u >= ustar.
* On a still arc u is one less the disturbance, which grows smoothly towards the boundary.
    if stage = loose
      let ustar = exp((1 - pushmax) * tcqref / scale)
      if change = 0
        let ustar = 1 - railtol
      end
    end
    let u = 0
    if pass_pf > 0
      if change > 0
        if tcq > 0
          if dipped = 0
            let u = exp((tcqref - tcq) / scale)
          end
        end
      else
        let u = 1 - dist
      end
    end
    let h = u - ustar
    let pf_width = pf_a - pf_b

* latest two runs with a clock-to-Q
    if u > 0
      let xq2 = xq1
      let hq2 = hq1
      let xq1 = x
      let hq1 = h
      let nq = nq + 1
    end

* latest two runs of a still arc that kept the output, with the logarithm of the disturbance
    if change = 0
      if pass_pf > 0
        if dist > 0
          if dist < 0.5
            let xd2 = xd1
            let ld2 = ld1
            let xd1 = x
            let ld1 = ln(dist)
            let nd = nd + 1
          end
        end
      end
    end

* PASS-FAIL ENDS AND PASSING RUNS
    if pass_pf > 0
      if x < pf_a
        let pf_a = x
      end
      if u > 0
        if npass > 0
          if x < xa1
            let xa2 = xa1
            let ua2 = ua1
            let xa1 = x
            let ua1 = u
          else
            if (npass = 1) | (x < xa2)
              let xa2 = x
              let ua2 = u
            end
          end
          let npass = 2
        else
          let xa1 = x
          let ua1 = u
          let npass = 1
        end
      end
    else
      if (pf_seen = 0) | (x > pf_b)
        let pf_b = x
        let pf_seen = 1
      end
    end

* BRACKET UPDATE
* Stages are handled in descending order, so that a block that moves on to a later stage does
* not run that stage's block in the same pass.
    if stage = probing
      echo probe_tcq_$&k = $&tcq
      echo probe_qend_$&k = $&qend
      echo probe_passfail_$&k = $&pass_pf
      echo probe_pushout_$&k = $&pass_po
      echo probe_disturbance_$&k = $&dist
      echo probe_dipped_$&k = $&dipped
      let running = 0
    end
    if stage = passfail
      let pf_wprev2 = pf_wprev1
      let pf_wprev1 = pf_width
    end
    if stage = pushout
      let wprev2 = wprev1
      let wprev1 = po_a - po_b
      if pass_po > 0
        if side = 1
          let hb = hb / 2
        end
        let po_a = x
        let ha = h
        let side = 1
      else
        if side = 2
          let ha = ha / 2
        end
        let po_b = x
        let hb = h
        let side = 2
      end
    end
    if stage = tight
      if pass_pf > 0
        let bracket_ok = 0
        let running = 0
      else
        let po_b = x
        let hb = h
        let stage = pushout
      end
    end
    if stage = warm_tight
      if pass_po > 0
        let po_a = x
        let ha = h
        let fallbacks = fallbacks + 1
        let stage = tight
      else
        let po_b = x
        let hb = h
        let stage = pushout
      end
    end
    if stage = late_loose
      if pass_po > 0
        let po_a = x
        let ha = h
        let stage = pushout
      else
        let bracket_ok = 0
        let running = 0
      end
    end
    if stage = warm_loose
      if pass_po > 0
        let po_a = x
        let ha = h
        let stage = warm_tight
      else
        let po_b = x
        let hb = h
        let fallbacks = fallbacks + 1
        let stage = pushout
        if steps = 1
          let stage = late_loose
        end
      end
    end
    if stage = loose
      if pass_po > 0
        let po_a = x
        let ha = h
        let stage = tight
        if warm > 0
          let stage = warm_loose
        end
        if probe > 0
          let stage = probing
        end
      else
        let bracket_ok = 0
        let running = 0
      end
    end

* NEXT STAGE
* A warm end that falls outside the window is left out, since the window's own end stands there.
@CLOSED@
    if stage = warm_loose
      if wloose >= xhi
        let stage = warm_tight
      end
    end
    if stage = warm_tight
      if wtight <= xlo
        let stage = tight
      end
    end
    if stage = pushout
      if po_closed > 0
        let stage = passfail
      end
    end
    if stage = passfail
      if pf_closed > 0
        let running = 0
      end
    end
    if steps >= maxsteps
      let running = 0
    end
