// Mode sequencer and flip trigger of the rectifier, with no clock: every register is clocked by the event it
// waits for. Rdy opens the links at once (LINKOFF) and the first zero-crossing event after it closes the mode
// switches (MODE2), so the two never overlap. In mode 2 a rising edge of ZP or ZN starts one pulse, and the
// trigger stays cleared while the pulse generator is busy (DONE low). When Rdy falls, MODE2 drops as soon as
// no pulse is running, and LINKOFF drops after MODE2.
module ctrl (
    input  logic rdy,
    input  logic zp,
    input  logic zn,
    input  logic done,
    output logic start,
    output logic mode2,
    output logic linkoff
);

    logic mode_clear_n;
    logic syn;
    logic arm_n;
    logic trigger_p;
    logic trigger_n;

    // mode 2 entry on the first event after Rdy
    assign mode_clear_n = rdy | ~done;
    assign syn = zp | zn;

    always_ff @(posedge syn or negedge mode_clear_n) begin
        if (!mode_clear_n) mode2 <= 1'b0;
        else mode2 <= 1'b1;
    end

    // links stay open until the switches have opened
    assign linkoff = rdy | mode2;

    // one pulse per zero crossing
    assign arm_n = mode2 & done;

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
