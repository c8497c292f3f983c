    let po_closed = 0
    if (po_a - po_b) <= tol
      let po_closed = 1
    end
    let pf_closed = 0
    if pf_seen > 0
      if (pf_a - pf_b) <= tol
        let pf_closed = 1
      end
    end
* A direct search of the off-grid check needs only the pushout (or disturbance) boundary, so it
* has converged once that closes.
    let converged = po_closed * pf_closed
    if pushout_only > 0
      let converged = po_closed
    end
