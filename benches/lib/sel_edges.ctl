* ============================================================================
* sel_edges.ctl    Select edges against the filter phases that they steer
* ============================================================================
* Needs v(p1) to v(p4), v(sel1), v(sel2) and the threshold h, and four edges of each
* select line after 5 us. Prints the least time from the end of a phase to its select
* edge and the least time from a select edge to the start of its phase.

.control
let on1 = (v(p1) gt h) or (v(p3) gt h)
let on2 = (v(p2) gt h) or (v(p4) gt h)
let sel_after = 1
let sel_before = 1
let edges = 0

* A failed meas keeps its old value, so an edge counts only when all three times are new
* and in order.
foreach line 1 2
  let tsel = 0
  let tend = 0
  let tnext = 0
  let last = 0
  let k = 1
  while k le 4
    meas tran tsel when v(sel$line)=$&h cross=$&k td=5u
    let t_from = tsel - 1u
    meas tran tend  when on$line=0.5 fall=1 td=$&t_from
    meas tran tnext when on$line=0.5 rise=1 td=$&tsel
    if (tsel gt last) and (tend gt t_from) and (tnext gt tsel)
      if tsel - tend lt sel_after
        let sel_after = tsel - tend
      end
      if tnext - tsel lt sel_before
        let sel_before = tnext - tsel
      end
      let edges = edges + 1
    end
    let last = tsel
    let k = k + 1
  end
end
if edges ne 8
  echo "select edges missing"
  quit 1
end

let sel_after_ns  = sel_after * 1e9
let sel_before_us = sel_before * 1e6
echo "sel_after_ns = $&sel_after_ns"
echo "sel_before_us = $&sel_before_us"
.endc
