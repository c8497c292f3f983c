* POINT STATE
    let stage = loose
    let running = 1
    let steps = 0
    let maxsteps = 3 * ceil(ln((xhi - xlo) / tol) / ln(2)) + 4
    let x = xhi
    let tcq = 0
    let qpre = 0
    let qend = 0
    let dipped = 0
    let dist = 0
    let ocross = -1
    let oback = -1
    let omax = -1
    let omin = -1
    let tcqref = 0
    let ustar = 0
    let u = 0
    let h = 0
    let bracket_ok = 1
    let store_ok = 1
    let pass_pf = 0
    let pass_po = 0
    let fallbacks = 0
    let po_a = xhi
    let po_b = xlo
    let ha = 0
    let hb = 0
    let side = 0
    let nq = 0
    let xq1 = 0
    let hq1 = 0
    let xq2 = 0
    let hq2 = 0
    let xsec = 0
    let nd = 0
    let xd1 = 0
    let ld1 = 0
    let xd2 = 0
    let ld2 = 0
    let xl = 0
    let wprev1 = 0
    let wprev2 = 0
    let pf_a = xhi
    let pf_b = xlo
    let pf_seen = 0
    let pf_reach = 1
    let pf_width = 0
    let pf_wprev1 = 0
    let pf_wprev2 = 0
    let npass = 0
    let xa1 = 0
    let ua1 = 0
    let xa2 = 0
    let ua2 = 0
    let xs = 0
    let extend = 0
    let po_closed = 0
    let pf_closed = 0

* WARM BRACKET
* The pushout value is predicted from the point before in this row plus the step between the
* same two points of the row before. With only one of those neighbours, the step is taken from a
* partner row where there is one: the same arc of a sibling cell, or for a hold table the setup
* table of the same edge with its sign turned, because setup and hold move by about the same
* amount in opposite directions. Otherwise the neighbour's value is taken with a margin that
* grows with the slew step. The first point of a table starts from the partner's value with an
* offset where the partner gives a margin for it.
    let warm = 0
    let guess = 0
    let margin = 0
    if probe = 0
      if has_up > 0
        let warm = 1
        if k > 0
          let guess = last_po + up_po[k] - up_po[k - 1]
          let margin = near + spread * (abs(up_po[k] - up_po[k - 1]) + abs(last_po - up_po[k - 1]))
        else
          let guess = up_po[0]
          let margin = far + slope * abs(sclk - up_sclk)
          if has_partner_up > 0
            let guess = up_po[0] + partner_po[0] - partner_up[0]
            let margin = near + shape * abs(partner_po[0] - partner_up[0]) + spread * abs(up_po[0] - partner_up[0])
          end
        end
      else
        if k > 0
          let warm = 1
          let guess = last_po
          let margin = far + slope * abs(sd[k] - last_sd)
          if has_partner > 0
            let guess = last_po + partner_po[k] - partner_po[k - 1]
            let margin = near + shape * abs(partner_po[k] - partner_po[k - 1]) + spread * abs(last_po - partner_po[k - 1])
          end
        else
          if has_partner > 0
            if partner_margin > 0
              let warm = 1
              let guess = partner_po[0] + partner_offset
              let margin = partner_margin
            end
          end
        end
      end
    end
    let wloose = guess + margin
    let wtight = guess - margin

* A still arc takes no reference from the window's loose end, so a warm bracket that lies inside
* the window starts at its own loose end, and the window's loose end is run only where that end
* fails.
    if change = 0
      let ustar = 1 - railtol
      if warm > 0
        if wloose < xhi
          let stage = warm_loose
        end
      end
    end

* PASS-FAIL GAP
* The distance from the pushout value down to the pass-fail value is predicted from the same
* neighbours, and the first pass-fail run goes a quarter of it further.
    let has_gap = 0
    let gap = 0
    if probe = 0
      if has_up > 0
        let has_gap = 1
        let gap = up_po[k] - up_pf[k]
        if k > 0
          let gap = last_gap + (up_po[k] - up_pf[k]) - (up_po[k - 1] - up_pf[k - 1])
        end
      else
        if k > 0
          let has_gap = 1
          let gap = last_gap
        end
      end
    end
    if gap < 0
      let gap = 0
    end
    let pmargin = tol + 0.25 * gap
