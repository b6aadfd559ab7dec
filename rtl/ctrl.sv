// Mode sequencer and flip trigger of the rectifier, with no clock: every register is clocked by the event it
// waits for, and every register is held reset while Rdy is low. Rdy opens the links at once (LINKOFF), and the
// first sign change of the slope after it, a rising edge of one detector output once the other has risen,
// closes the mode switches (MODE2). In mode 2 a rising edge of ZP or ZN sets START while the other output is
// low, if the other output has risen since the last flip from the same side. The pulse generator's own start
// (DONE low) clears START, so one edge gives one pulse.
module ctrl (
    input  logic rdy,
    input  logic zp,
    input  logic zn,
    input  logic done,
    output logic start,
    output logic mode2,
    output logic linkoff
);

    logic rose_p;
    logic rose_n;
    logic arm_n;
    logic enable_p;
    logic enable_n;
    logic keep_p;
    logic keep_n;
    logic trigger_p;
    logic trigger_n;

    // detector edges since Rdy
    // The level an output takes when the detector is enabled shows up as a first edge, so an edge counts
    // towards MODE2 only once the other output has also risen.
    always_ff @(posedge zp or negedge rdy) begin
        if (!rdy) rose_p <= 1'b0;
        else rose_p <= 1'b1;
    end

    always_ff @(posedge zn or negedge rdy) begin
        if (!rdy) rose_n <= 1'b0;
        else rose_n <= 1'b1;
    end

    // Rdy low clears MODE2 at once. The pulse generator is reset by the same Rdy, so a running pulse ends
    // together with MODE2 and waiting for DONE would add nothing.
    assign mode2 = rose_p & rose_n;

    // links stay open until the switches have opened
    assign linkoff = rdy | mode2;

    // one pulse per zero crossing, none while a pulse runs
    assign arm_n = rdy & mode2 & done;

    // side enables
    // The output that started a flip falls right after it and rises again in the same half period, so each
    // side is disarmed by its own trigger until the other output rises. The enable clears only after the
    // trigger's clock-to-output delay, which is the trigger's hold margin.
    assign keep_p = rdy & !trigger_p;
    assign keep_n = rdy & !trigger_n;

    always_ff @(posedge zn or negedge keep_p) begin
        if (!keep_p) enable_p <= 1'b0;
        else enable_p <= 1'b1;
    end

    always_ff @(posedge zp or negedge keep_n) begin
        if (!keep_n) enable_n <= 1'b0;
        else enable_n <= 1'b1;
    end

    // An edge while the other output is high is a common move of the pins, as at the hand-over, so it
    // leaves the trigger clear.
    always_ff @(posedge zp or negedge arm_n) begin
        if (!arm_n) trigger_p <= 1'b0;
        else trigger_p <= !zn & enable_p;
    end

    always_ff @(posedge zn or negedge arm_n) begin
        if (!arm_n) trigger_n <= 1'b0;
        else trigger_n <= !zp & enable_n;
    end

    assign start = trigger_p | trigger_n;

endmodule
