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
