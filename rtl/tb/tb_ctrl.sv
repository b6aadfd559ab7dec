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
    bit clean_edge = 1'b0;
    bit zp_rose = 1'b0;
    bit zn_rose = 1'b0;
    bit armed_p = 1'b0;
    bit armed_n = 1'b0;
    bit edge_positive = 1'b0;
    bit edge_armed = 1'b0;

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

    function automatic bit mode2_due();
        return rdy === 1'b1 && zp_rose && zn_rose;
    endfunction

    // mode sequence
    always @(posedge rdy) begin
        rdy_rise = $realtime;
        #(Settle);
        check(linkoff === 1'b1, "LINKOFF did not rise with RDY");
        check(mode2 === 1'b0, "MODE2 rose with RDY, before any detector event");
    end

    always @(posedge linkoff) linkoff_rise = $realtime;

    always @(rdy) begin
        if (rdy !== 1'b1) begin
            zp_rose = 1'b0;
            zn_rose = 1'b0;
            armed_p = 1'b0;
            armed_n = 1'b0;
        end
    end

    always @(posedge mode2) begin
        check(rdy === 1'b1, "MODE2 rose while RDY was low");
        check(linkoff === 1'b1 && linkoff_rise < $realtime, "MODE2 rose before LINKOFF");
        check(detector_edge == $realtime && detector_edge > rdy_rise && zp_rose && zn_rose,
              "MODE2 rose without a sign change of the detector after RDY");
    end

    // A level an output holds when RDY rises is no edge, and MODE2 needs an edge of each output since RDY.
    // An edge of one output arms the other side for its next flip.
    task automatic detector_rose(input bit positive);
        bit due;
        detector_edge = $realtime;
        clean_edge = positive ? zn === 1'b0 : zp === 1'b0;
        edge_positive = positive;
        edge_armed = positive ? armed_p : armed_n;
        if (rdy === 1'b1) begin
            if (positive) begin
                zp_rose = 1'b1;
                armed_n = 1'b1;
            end else begin
                zn_rose = 1'b1;
                armed_p = 1'b1;
            end
        end
        due = mode2_due();
        #(Settle);
        if (due) check(mode2 === 1'b1, "MODE2 did not rise at the first sign change after RDY");
        else check(mode2 === 1'b0, "MODE2 rose before a sign change of the detector after RDY");
    endtask

    always @(posedge zp) detector_rose(1'b1);
    always @(posedge zn) detector_rose(1'b0);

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
        check(clean_edge, "START rose on a detector edge while the other output was high");
        check(edge_armed, "START rose on the side of the last flip with no edge of the other output since");
        if (edge_positive) armed_p = 1'b0;
        else armed_n = 1'b0;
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
                check(mode2 === mode2_due(), "MODE2 does not match the detector edges since RDY");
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
                #8000 detector(positive, 1'b0);
                #100 detector(!positive, 1'b1);
                #1000 detector(!positive, 1'b0);
                #100 detector(positive, 1'b1);
                spent += 9200;
            end
            HoldoffBlip: begin
                #(pulsegen.fire_delay + pulsegen.width + pulsegen.holdoff / 2 - 100);
                detector(positive, 1'b0);
                #100;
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

    // An edge of one output while the other is high, as when both pins move at the hand-over. The edge
    // output falls back, or with other_falls the other output falls and the edge output stays high.
    task automatic common_move(input bit positive, input bit other_falls, input string what);
        int shots_before;
        shots_before = pulsegen.shots;
        check((positive ? zn : zp) === 1'b1 && (positive ? zp : zn) === 1'b0,
              {what, ": the other output was not high alone before the edge"});
        #(ReleaseLead) detector(positive, 1'b1);
        #2000;
        if (other_falls) detector(!positive, 1'b0);
        else detector(positive, 1'b0);
        #(HalfPeriod - ReleaseLead - 2000);
        check(pulsegen.shots == shots_before,
              $sformatf("%s: %0d pulses, none expected", what, pulsegen.shots - shots_before));
    endtask

    // A flip, then the edge output falls as the slope drops below the detector's offset and rises again in the
    // same half period as the transducer current grows. That second edge must not flip back.
    task automatic second_edge(input bit positive, input string what);
        int shots_before;
        realtime spent;
        shots_before = pulsegen.shots;
        detector(!positive, 1'b0);
        #(ReleaseLead + TripLag);
        detector(positive, 1'b1);
        #(pulsegen.fire_delay + pulsegen.width + pulsegen.holdoff + 1000);
        check(done === 1'b1 && start === 1'b0, {what, ": DONE had not returned before the output fell"});
        detector(positive, 1'b0);
        #(100e3);
        detector(positive, 1'b1);
        spent = ReleaseLead + TripLag + pulsegen.fire_delay + pulsegen.width + pulsegen.holdoff + 101e3;
        #(HalfPeriod - spent);
        check(pulsegen.shots - shots_before == 1,
              $sformatf("%s: %0d pulses, 1 expected", what, pulsegen.shots - shots_before));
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

        // Rdy while ZN is high. That level is no edge, so the ZP edge is only the first one after RDY and
        // mode 2 waits for the next ZN edge.
        #(300e3) rdy = 1'b1;
        #(1e6);
        check(mode2 === 1'b0 && start === 1'b0, "mode 2 entered with no event after RDY");
        crossing(1, Plain, 0, "first ZP edge after RDY, ZN high at RDY");
        crossing(0, Plain, 0, "entry into mode 2");
        repeat (3) begin
            crossing(1, Plain, 1, "positive crossing");
            crossing(0, Plain, 1, "negative crossing");
        end

        // an output that rises again after its own flip, then the other output's edge
        second_edge(1, "ZP flip and a second ZP edge");
        second_edge(0, "ZN edge after a second ZP edge, and a second ZN edge");

        // edges that the running pulse blanks
        crossing(1, Chatter, 1, "positive crossing with a chattering detector");
        crossing(0, Ring, 1, "negative crossing, ZP trips during the pulse");
        crossing(1, HoldoffBlip, 1, "positive crossing, ZN trips in the hold-off");
        crossing(0, Plain, 1, "negative crossing after a blanked edge");

        // START while DONE recovers
        // Each case starts with a ZP edge, so the first one follows a negative crossing.
        recovery(1.0, "ZN edge 1 ns after DONE returns");
        recovery(10.0, "ZN edge 10 ns after DONE returns");
        recovery(100.0, "ZN edge 100 ns after DONE returns");
        recovery(10e3, "ZN edge 10 us after DONE returns");
        crossing(1, Plain, 1, "positive crossing after the recovery cases");

        // edges while the other output is high
        common_move(0, 0, "ZN edge while ZP is high");
        crossing(0, Plain, 1, "negative crossing after a ZN edge with ZP high");
        common_move(1, 0, "ZP edge while ZN is high");
        crossing(1, Plain, 1, "positive crossing after a ZP edge with ZN high");
        common_move(0, 1, "ZN edge while ZP is high, ZP falls first");
        crossing(1, Plain, 1, "positive crossing after ZN was left high");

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
        crossing(1, Plain, 0, "first ZP edge after the second RDY");
        crossing(0, Plain, 0, "second entry into mode 2");
        crossing(1, Plain, 1, "positive crossing in the second mode 2");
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
        crossing(0, Plain, 0, "first ZN edge after the third RDY");
        crossing(1, Plain, 0, "third entry into mode 2");
        crossing(0, Plain, 1, "negative crossing in the third mode 2");
        #(100e3) rdy = 1'b0;
        #(2e3) rdy = 1'b1;
        #(1e6);
        check(mode2 === 1'b0, "MODE2 back after the RDY dip with no event");
        crossing(1, Plain, 0, "first ZP edge after the RDY dip");
        crossing(0, Plain, 0, "entry after the RDY dip");
        crossing(1, Plain, 1, "positive crossing after the RDY dip");
        crossing(0, Plain, 1, "negative crossing after the RDY dip");

        // The detector is enabled after RDY, and ZN takes its level mid-slope. It drops out once before the
        // peak, the first ZP edge sets MODE2, and the jump of the pins at the hand-over lifts ZN while ZP
        // is still high.
        rdy = 1'b0;
        zn = 1'b0;
        #(HalfPeriod);
        rdy = 1'b1;
        #(150e3) zn = 1'b1;
        #(300e3) zn = 1'b0;
        #(1e3) zn = 1'b1;
        #(600e3);
        check(mode2 === 1'b0, "MODE2 on the level ZN took at enable");
        shots_before = pulsegen.shots;
        zn = 1'b0;
        #(ReleaseLead + TripLag) zp = 1'b1;
        #(1.4e3) zn = 1'b1;
        #(2e3) zn = 1'b0;
        #(HalfPeriod - ReleaseLead - TripLag - 3.4e3);
        check(mode2 === 1'b1, "no MODE2 at the first peak after enable");
        check(pulsegen.shots == shots_before, "a pulse at the entry or the hand-over after enable");
        crossing(0, Plain, 1, "negative crossing after the hand-over");
        crossing(1, Plain, 1, "positive crossing after the hand-over");

        // storage under the falling threshold
        rdy = 1'b0;
        crossing(0, Plain, 0, "negative crossing after the last RDY fall");
        crossing(1, Plain, 0, "positive crossing after the last RDY fall");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
