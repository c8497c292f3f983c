* STAGE CHOICE
    if stage = loose
      let x = xhi
    end
    if stage = warm_loose
      let x = wloose
    end
    if stage = late_loose
      let x = xhi
    end
    if stage = warm_tight
      let x = wtight
    end
    if stage = tight
      let x = xlo
    end

* The secant step puts x where the straight line through the latest two runs with a clock-to-Q,
* drawn in the transformed clock-to-Q, meets the pushout limit. Where that falls outside the
* bracket, the line between the bracket ends is taken (regula falsi, with the Illinois halving of
* an end kept twice). An estimate within half a tolerance of an end is moved to 0.9 tolerance
* from that end, so that one run on the far side closes the bracket. When two steps have not
* halved the bracket, a bisection step is taken instead.
    if stage = pushout
      let x = (po_a + po_b) / 2
      if change > 0
        if (ha - hb) > 0
          let x = po_a - ha / (ha - hb) * (po_a - po_b)
        end
        if nq > 1
          if hq1 <> hq2
            let xsec = xq1 - hq1 * (xq1 - xq2) / (hq1 - hq2)
            if (xsec > po_b) & (xsec < po_a)
              let x = xsec
            end
          end
        end
      end
* A still arc's disturbance grows about exponentially towards the boundary on some arcs and
* stays flat until the output flips on others. Where the latest two runs that kept the output
* differ by more than a fifth of an e-fold, x is put where the logarithm of the disturbance,
* drawn through them, reaches the limit. Otherwise the bracket is bisected.
      if change = 0
        if nd > 1
          if (ld1 - ld2) * (xd1 - xd2) < 0
            if abs(ld1 - ld2) > 0.2
              let xl = xd1 + (ln(railtol) - ld1) * (xd1 - xd2) / (ld1 - ld2)
              if (xl > po_b) & (xl < po_a)
                let x = xl
              end
            end
          end
        end
      end
      if (po_a - x) < tol / 2
        let x = po_a - 0.9 * tol
      end
      if (x - po_b) < tol / 2
        let x = po_b + 0.9 * tol
      end
      if wprev2 > 0
        if (po_a - po_b) > 0.5 * wprev2
          let x = (po_a + po_b) / 2
        end
      end
      if x > po_a - tol / 8
        let x = po_a - tol / 8
      end
      if x < po_b + tol / 8
        let x = po_b + tol / 8
      end
    end

* The transformed clock-to-Q falls to zero at the pass-fail boundary, where clock-to-Q grows
* without bound, so the line through the two passing runs nearest to it is extended to zero.
* The estimate is moved near an end and replaced by a bisection step as in the pushout search,
* and also when it lies at or below a run that has already failed.
* On a still arc the output flips once the disturbance passes about half the swing, so the
* logarithm of the disturbance of the latest two runs that kept the output is extended to a half
* instead.
    if stage = passfail
      let xs = (pf_a + pf_b) / 2
      let extend = 0
      if change > 0
        if npass > 1
          if ua2 > ua1
            let xs = xa1 - ua1 * (xa2 - xa1) / (ua2 - ua1)
            let extend = 1
          end
        end
      else
        if nd > 1
          if (ld1 - ld2) * (xd1 - xd2) < 0
            if abs(ld1 - ld2) > 0.2
              let xs = xd1 + (ln(0.5) - ld1) * (xd1 - xd2) / (ld1 - ld2)
              let extend = 1
            end
          end
        end
      end
      if pf_seen > 0
        let x = xs
        if (pf_a - x) < tol / 2
          let x = pf_a - 0.9 * tol
        end
        if (x - pf_b) < tol / 2
          let x = pf_b + 0.9 * tol
        end
        if xs <= pf_b
          let x = (pf_a + pf_b) / 2
        end
        if pf_wprev2 > 0
          if (pf_a - pf_b) > 0.5 * pf_wprev2
            let x = (pf_a + pf_b) / 2
          end
        end
        if x > pf_a - tol / 8
          let x = pf_a - tol / 8
        end
        if x < pf_b + tol / 8
          let x = pf_b + tol / 8
        end
      else
* Before any run has failed pass-fail, the passing runs are extended as above. Where they give no
* estimate, the run goes the gap between the two boundaries predicted from the neighbours and a
* margin below the pushout value, doubling that distance while it still passes, each doubling
* counted as a fallback. Without such a prediction the window's tight end stands in for the
* failing end.
        let x = xlo
        if extend > 0
          let x = xs
          if (pf_a - x) < tol / 2
            let x = pf_a - 0.9 * tol
          end
        else
          if has_gap > 0
            if pf_reach > 1
              let fallbacks = fallbacks + 1
            end
            let x = po_a - (gap + pmargin) * pf_reach
            let pf_reach = 2 * pf_reach
          end
        end
        if x < xlo
          let x = xlo
        end
        if x = xlo
          let fallbacks = fallbacks + 1
        end
      end
    end

    if stage = probing
      let x = xprobe[k]
    end
