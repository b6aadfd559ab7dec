// Self-checking testbench of the controller, with behavioural detectors and pulse generator
`timescale 1ns / 1ps

module tb_ctrl;

    // transducer at 200 Hz, detector trip points, all in ns
    localparam realtime HalfPeriod = 2.5e6;
    localparam realtime ReleaseLead = 30e3;
    localparam realtime TripLag = 40e3;
    localparam realtime Settle = 0.001;
    localparam realtime SamplePeriod = 1e3;

    // disturbances of a crossing
    localparam int Plain = 0;
    localparam int Chatter = 1;
    localparam int Ring = 2;
    localparam int HoldoffBlip = 3;

    logic rdy;
    logic zp;
    logic zn;
    wire done;
    wire pulse;
    wire start;
    wire mode2;
    wire linkoff;

    ctrl dut (
        .rdy(rdy),
        .zp(zp),
        .zn(zn),
        .done(done),
        .start(start),
        .mode2(mode2),
        .linkoff(linkoff)
    );

    pulsegen_model pulsegen (
        .rdy(rdy),
        .mode2(mode2),
        .start(start),
        .pulse(pulse),
        .done(done)
    );

    int failures = 0;
    int checks = 0;
    realtime rdy_rise = -1.0;
    realtime linkoff_rise = -1.0;
    realtime detector_edge = -1.0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40) $display("FAIL at %0.3f us: %s", $realtime / 1e3, what);
        end
    endtask

    task automatic detector(input bit positive, input logic level);
        if (positive) zp = level;
        else zn = level;
    endtask

    // mode sequence
    always @(posedge rdy) begin
        rdy_rise = $realtime;
        #(Settle);
        check(linkoff === 1'b1, "LINKOFF did not rise with RDY");
        check(mode2 === 1'b0, "MODE2 rose with RDY, before any detector event");
    end

    always @(posedge linkoff) linkoff_rise = $realtime;

    always @(posedge mode2) begin
        check(rdy === 1'b1, "MODE2 rose while RDY was low");
        check(linkoff === 1'b1 && linkoff_rise < $realtime, "MODE2 rose before LINKOFF");
        check(detector_edge == $realtime && detector_edge > rdy_rise,
              "MODE2 rose without a detector event after RDY");
    end

    always @(posedge zp or posedge zn) begin
        detector_edge = $realtime;
        if (rdy === 1'b1 && !(zp === 1'b1 && zn === 1'b1)) begin
            #(Settle);
            check(mode2 === 1'b1, "MODE2 did not follow a detector event after RDY");
        end
    end

    // RDY low ends mode 2 at once, even while a pulse runs (DONE low)
    always @(negedge rdy) begin
        #(Settle);
        check(mode2 === 1'b0, "MODE2 did not fall with RDY");
        check(linkoff === 1'b0, "LINKOFF did not fall with RDY");
        check(start === 1'b0, "START did not fall with RDY");
    end

    // links stay open until the switches have opened
    always @(negedge linkoff) check(mode2 === 1'b0, "LINKOFF fell while MODE2 was high");

    // START from a detector edge in mode 2, never while a pulse runs
    always @(posedge start) begin
        check(done === 1'b1, "START rose while a pulse ran");
        check(mode2 === 1'b1 && rdy === 1'b1, "START rose outside mode 2");
        check(detector_edge == $realtime, "START rose without a detector edge");
        #(pulsegen.fire_delay + 10.0);
        check(!(start === 1'b1 && done === 1'b1), "START stayed high with the pulse generator idle");
    end

    always @(negedge done) begin
        if (rdy === 1'b1) begin
            #(Settle);
            check(start === 1'b0, "START was not cleared when the pulse started");
        end
    end

    // Levels are sampled half a ns off the stimulus grid, so a sample never shares a time step with an edge.
    initial begin
        wait (rdy === 1'b0);
        #(SamplePeriod / 2 + 0.5);
        forever begin
            if (rdy === 1'b0) begin
                check(start === 1'b0 && mode2 === 1'b0 && linkoff === 1'b0,
                      "START, MODE2 or LINKOFF not low while RDY is low");
            end else begin
                check(linkoff === 1'b1, "LINKOFF not high while RDY is high");
                check(mode2 === 1'b0 || mode2 === 1'b1, "MODE2 unknown");
                check(start === 1'b0 || start === 1'b1, "START unknown");
            end
            if (mode2 === 1'b1) check(linkoff === 1'b1, "MODE2 high with LINKOFF low");
            #(SamplePeriod);
        end
    end

    // one half period from the release of the other detector, with the pulses it gave
    task automatic crossing(input bit positive, input int disturbance, input int expected, input string what);
        int shots_before;
        realtime spent;
        shots_before = pulsegen.shots;
        detector(!positive, 1'b0);
        #(ReleaseLead + TripLag);
        detector(positive, 1'b1);
        spent = ReleaseLead + TripLag;
        case (disturbance)
            Chatter: begin
                #150 detector(positive, 1'b0);
                #150 detector(positive, 1'b1);
                spent += 300;
            end
            Ring: begin
                #8000 detector(!positive, 1'b1);
                #1000 detector(!positive, 1'b0);
                spent += 9000;
            end
            HoldoffBlip: begin
                #(pulsegen.fire_delay + pulsegen.width + pulsegen.holdoff / 2);
                check(pulse === 1'b0 && done === 1'b0, {what, ": the blip missed the hold-off"});
                detector(!positive, 1'b1);
                #1000 detector(!positive, 1'b0);
                spent += pulsegen.fire_delay + pulsegen.width + pulsegen.holdoff / 2 + 1000;
            end
            default: ;
        endcase
        #(HalfPeriod - spent);
        check(pulsegen.shots - shots_before == expected,
              $sformatf("%s: %0d pulses, %0d expected", what, pulsegen.shots - shots_before, expected));
    endtask

    // a positive event, then a negative one that follows the return of DONE by lag
    task automatic recovery(input realtime lag, input string what);
        int shots_before;
        shots_before = pulsegen.shots;
        zp = 1'b0;
        zn = 1'b0;
        #(ReleaseLead + TripLag);
        zp = 1'b1;
        #1000 zp = 1'b0;
        #(pulsegen.fire_delay + pulsegen.width + pulsegen.holdoff + lag - 1000);
        check(done === 1'b1 && start === 1'b0, {what, ": DONE had not returned before the edge"});
        zn = 1'b1;
        #(HalfPeriod - ReleaseLead - TripLag - pulsegen.fire_delay - pulsegen.width - pulsegen.holdoff - lag);
        check(pulsegen.shots - shots_before == 2,
              $sformatf("%s: %0d pulses, 2 expected", what, pulsegen.shots - shots_before));
    endtask

    initial begin
        int value;
        int shots_before;

        if ($value$plusargs("width_ns=%d", value)) pulsegen.width = value;
        if ($value$plusargs("holdoff_ns=%d", value)) pulsegen.holdoff = value;
        if ($value$plusargs("fire_ns=%d", value)) pulsegen.fire_delay = value;
        $display("pulse generator: fires %0.0f ns after START, width %0.0f ns, hold-off %0.0f ns",
                 pulsegen.fire_delay, pulsegen.width, pulsegen.holdoff);

        // power-up with everything unknown and the one-shot woken set
        rdy = 1'bx;
        zp = 1'bx;
        zn = 1'bx;
        #1000 rdy = 1'b0;
        #1000;
        zp = 1'b0;
        zn = 1'b0;

        // detector edges in mode 1 change nothing
        crossing(1, Plain, 0, "positive crossing below Rdy");
        crossing(0, Plain, 0, "negative crossing below Rdy");

        // Rdy while ZN is high, so mode 2 waits for the ZP edge
        #(300e3) rdy = 1'b1;
        #(1e6);
        check(mode2 === 1'b0 && start === 1'b0, "mode 2 entered with no event after RDY");
        crossing(1, Plain, 0, "entry into mode 2");
        repeat (3) begin
            crossing(0, Plain, 1, "negative crossing");
            crossing(1, Plain, 1, "positive crossing");
        end

        // edges that the running pulse blanks
        crossing(0, Chatter, 1, "negative crossing with a chattering detector");
        crossing(1, Ring, 1, "positive crossing, ZN trips during the pulse");
        crossing(0, HoldoffBlip, 1, "negative crossing, ZP trips in the hold-off");
        crossing(1, Plain, 1, "positive crossing after a blanked edge");
        crossing(0, Plain, 1, "negative crossing before the recovery cases");

        // START while DONE recovers
        recovery(1.0, "ZN edge 1 ns after DONE returns");
        recovery(10.0, "ZN edge 10 ns after DONE returns");
        recovery(100.0, "ZN edge 100 ns after DONE returns");
        recovery(10e3, "ZN edge 10 us after DONE returns");
        crossing(1, Plain, 1, "positive crossing after the recovery cases");

        // RDY lost during a pulse
        shots_before = pulsegen.shots;
        zp = 1'b0;
        #(ReleaseLead + TripLag);
        zn = 1'b1;
        #5000;
        check(pulse === 1'b1 && done === 1'b0, "no pulse running when RDY falls");
        rdy = 1'b0;
        #(HalfPeriod - ReleaseLead - TripLag - 5000);
        check(pulsegen.shots - shots_before == 1, "negative crossing cut by RDY: the pulse did not start");
        crossing(1, Plain, 0, "positive crossing after RDY fell");
        crossing(0, Plain, 0, "negative crossing after RDY fell");

        // Rdy again while ZN is high
        #(1e3) rdy = 1'b1;
        crossing(1, Plain, 0, "second entry into mode 2");
        crossing(0, Plain, 1, "negative crossing in the second mode 2");

        // RDY falls 1 ns after a detector edge, while START waits for the one-shot
        shots_before = pulsegen.shots;
        zn = 1'b0;
        #(ReleaseLead + TripLag);
        zp = 1'b1;
        #1 rdy = 1'b0;
        #(HalfPeriod - ReleaseLead - TripLag - 1);
        check(pulsegen.shots == shots_before, "a pulse started after RDY fell");

        // a short dip of RDY between crossings
        rdy = 1'b1;
        crossing(0, Plain, 0, "third entry into mode 2");
        crossing(1, Plain, 1, "positive crossing in the third mode 2");
        #(100e3) rdy = 1'b0;
        #(2e3) rdy = 1'b1;
        #(1e6);
        check(mode2 === 1'b0, "MODE2 back after the RDY dip with no event");
        crossing(0, Plain, 0, "entry after the RDY dip");
        crossing(1, Plain, 1, "positive crossing after the RDY dip");
        crossing(0, Plain, 1, "negative crossing after the RDY dip");

        // storage under the falling threshold
        rdy = 1'b0;
        crossing(1, Plain, 0, "positive crossing after the last RDY fall");
        crossing(0, Plain, 0, "negative crossing after the last RDY fall");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
