// Mode sequencer and flip trigger of the rectifier, with no clock: every register is clocked by the event it
// waits for, and every register is held reset while Rdy is low. Rdy opens the links at once (LINKOFF) and the
// first zero-crossing event after it closes the mode switches (MODE2). In mode 2 a rising edge of ZP or ZN sets
// START, and the pulse generator's own start (DONE low) clears it, so one edge gives one pulse.
module ctrl (
    input  logic rdy,
    input  logic zp,
    input  logic zn,
    input  logic done,
    output logic start,
    output logic mode2,
    output logic linkoff
);

    logic syn;
    logic arm_n;
    logic trigger_p;
    logic trigger_n;

    // mode 2 entry on the first event after Rdy
    assign syn = zp | zn;

    // Rdy low clears MODE2 at once. The pulse generator is reset by the same Rdy, so a running pulse ends
    // together with MODE2 and waiting for DONE would add nothing.
    always_ff @(posedge syn or negedge rdy) begin
        if (!rdy) mode2 <= 1'b0;
        else mode2 <= 1'b1;
    end

    // links stay open until the switches have opened
    assign linkoff = rdy | mode2;

    // one pulse per zero crossing, none while a pulse runs
    assign arm_n = rdy & mode2 & done;

    always_ff @(posedge zp or negedge arm_n) begin
        if (!arm_n) trigger_p <= 1'b0;
        else trigger_p <= 1'b1;
    end

    always_ff @(posedge zn or negedge arm_n) begin
        if (!arm_n) trigger_n <= 1'b0;
        else trigger_n <= 1'b1;
    end

    assign start = trigger_p | trigger_n;

endmodule
