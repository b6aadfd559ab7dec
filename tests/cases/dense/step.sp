step: a deck with no breakpoint gap that stops early while its largest step is over a fifth of its run
V1 a 0 1
R1 a 0 1k
.control
tran 1u 100u 0 20u
let points = length(time)
if points < 20
  echo "step: transient stopped early"
  quit 1
end
echo "points = $&points"
.endc
.end
