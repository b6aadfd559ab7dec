# Controller flops on slow edges

The first transistor-level check of the synthesised controller (a deck driving RDY, ZP, ZN and DONE from sources with 10 ns edges) gave START on the falling edge of ZP instead of the rising edge of ZN, and with ngspice's default trapezoidal integration one flop missed its rising clock edge altogether.

Two causes. A 10 ns edge on the clock pin of the kit's flop leaves its master and slave latches both partly open, so the reset value raced through when ZP fell. Separately, trapezoidal integration stepped across the edge and the flop never captured; the same deck with `method=gear` captured correctly at any step size we tried.

Fix: every deck and the sign-off configuration run with `method=gear`, and ZP and ZN reach the controller through standard-cell-sized output stages, so their edges are well under a nanosecond. With 200 ps edges the same deck gave LINKOFF at Rdy, MODE2 at the first event, START at the next, START cleared by DONE, and MODE2 and LINKOFF falling only after DONE returned.
