// Reset test of the controller from every wake state and input level
`timescale 1ns / 1ps

module tb_ctrl_reset;

    // RDY before reset (x, 1, z) times ZP, ZN and DONE levels (0, 1, x, z) while it falls
    localparam int Trials = 3 * 64;

    int unknown_outputs = 0;
    int wrong_levels = 0;
    int checks = 0;

    function automatic logic level(input int code);
        case (code & 3)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic bit known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    for (genvar trial = 0; trial < Trials; trial++) begin : trials
        logic rdy;
        logic zp;
        logic zn;
        logic done;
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

        // count unknown outputs, and known outputs that are not low while RDY is
        task automatic look(input string step);
            checks++;
            if (!known(start)) unknown_outputs++;
            if (!known(mode2)) unknown_outputs++;
            if (!known(linkoff)) unknown_outputs++;
            if (!(known(start) && known(mode2) && known(linkoff)) && unknown_outputs <= 40)
                $display("UNKNOWN trial %0d, %s: start %b mode2 %b linkoff %b", trial, step, start, mode2, linkoff);
            if (rdy === 1'b0 && (start === 1'b1 || mode2 === 1'b1 || linkoff === 1'b1)) begin
                wrong_levels++;
                if (wrong_levels <= 40)
                    $display("HIGH trial %0d, %s: start %b mode2 %b linkoff %b", trial, step, start, mode2, linkoff);
            end
        endtask

        task automatic inputs(input logic [2:0] value, input string step);
            {zp, zn, done} = value;
            #10 look(step);
        endtask

        initial begin
            logic [2:0] gray;
            logic [2:0] combination;

            // wake
            rdy = level(trial / 64 == 0 ? 2 : trial / 64 == 1 ? 1 : 3);
            zp = level(trial >> 4);
            zn = level(trial >> 2);
            done = level(trial);

            // reset with the inputs at their wake levels
            #10 rdy = 1'b0;
            #10 look("RDY low, inputs at wake levels");

            // every known input combination in Gray order, starting from a different one in each trial
            for (int step = 0; step < 8; step++) begin
                gray = (step + trial) % 8;
                gray = gray ^ (gray >> 1);
                inputs(gray, "RDY low, inputs walked");
            end

            // RDY rises over one combination
            combination = trial % 8;
            inputs(combination, "RDY low, before RDY rises");
            rdy = 1'b1;
            #10 look("RDY risen");

            // the events of mode 2 in one of two orders
            if ((trial / 8) % 2 == 0) begin
                inputs(3'b001, "ZP and ZN low");
                inputs(3'b101, "ZP edge");
                inputs(3'b100, "DONE low");
                inputs(3'b101, "DONE high");
                inputs(3'b011, "ZN edge");
                inputs(3'b010, "DONE low after the ZN edge");
                inputs(3'b011, "DONE high after the ZN edge");
            end else begin
                inputs(3'b000, "ZP and ZN low, DONE low");
                inputs(3'b010, "ZN edge with DONE low");
                inputs(3'b011, "DONE high");
                inputs(3'b001, "ZN low");
                inputs(3'b101, "ZP edge");
                inputs(3'b100, "DONE low after the ZP edge");
                inputs(3'b101, "DONE high after the ZP edge");
            end

            // and RDY low again with DONE low
            inputs(3'b100, "DONE low before RDY falls");
            rdy = 1'b0;
            #10 look("RDY fallen");
        end
    end

    initial begin
        #1000;
        $display("trials = %0d", Trials);
        $display("checks = %0d", checks);
        $display("wrong_levels = %0d", wrong_levels);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
