* Abbisa node-range guard (hand-written; .included inside a .control block after the transient).
* Voids the run when inp, inn, X or G leave 0..vdd at any time point (F1): an input pushed off the rails
* by its source would make the held figures measure the bench, not the cell.
let g_vsup = v(vdd)
foreach g_node inp inn xip.xcore.xp xip.xcore.xn xip.gp xip.gn
  let g_lo = vecmin(v($g_node))
  let g_hi = vecmax(v($g_node) - g_vsup)
  if g_lo < 0
    echo "error: node $g_node leaves the rails: minimum $&g_lo V"
  end
  if g_hi > 0
    echo "error: node $g_node leaves the rails: $&g_hi V above vdd"
  end
  echo "guard: $g_node min $&g_lo V, max less vdd $&g_hi V"
end
