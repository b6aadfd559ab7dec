gap: a deck that stops early while its breakpoint gap is longer than its ceiling
.param fine_gap=10u ceiling=5u
Vgap gap 0 {fine_gap}
Rgap gap 0 1k
Vceiling top 0 {ceiling}
Rceiling top 0 1k
.control
op
if v(gap) > v(top)
  echo "gap: transient stopped early"
  quit 1
end
echo "gap_s = $&v(gap)"
.endc
.end
