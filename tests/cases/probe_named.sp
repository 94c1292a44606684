probe_named: stress loop over nodes inside a cell, every node present
* ----------------------------------------------------------------------------
* probe_named.sp     stress probes of nodes inside a cell
* ----------------------------------------------------------------------------

.subckt divider top mid_out
r1 top mid 1k
r2 mid 0 1k
r3 mid mid_out 10
.ends

v1 a 0 sin(0 2 1e6)
x1 a b divider
rload b 0 1meg

.control
set probes = ( x1.mid b )
save v(a)
foreach node $probes
  save v($node)
end
tran 10n 2u
let peak = 0
foreach node $probes
  let swing = v($node)
  let peak = max(peak, vecmax(abs(swing)))
end
echo "peak_v = $&peak"
.endc
.end
