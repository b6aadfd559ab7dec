// Behavioural pulse generator for the controller's testbenches
`timescale 1ns / 1ps

module pulsegen_model (
    input  logic rdy,
    input  logic mode2,
    input  logic start,
    output logic pulse,
    output logic done
);

    realtime fire_delay = 2.0;
    realtime width = 19900.0;
    realtime holdoff = 450.0;
    realtime reset_delay = 5.0;
    logic running;
    int shots = 0;

    assign pulse = running & mode2;

    // The latch may wake set, as a cold start can leave it, until RDY low resets it.
    initial begin
        running = 1'b1;
        done = 1'b0;
    end

    // fires on the START level while idle
    always begin : shot
        wait (rdy === 1'b1 && start === 1'b1 && done === 1'b1 && running === 1'b0);
        #(fire_delay);
        if (rdy === 1'b1 && start === 1'b1) begin
            running = 1'b1;
            done = 1'b0;
            shots++;
            #(width);
            running = 1'b0;
            #(holdoff);
            done = 1'b1;
        end
    end

    // Reset while RDY is low. DONE returns a few ns after RDY falls, so the controller must not wait for it.
    always @(rdy) begin
        if (rdy !== 1'b1) begin
            disable shot;
            #(reset_delay);
            running = 1'b0;
            done = 1'b1;
        end
    end

endmodule
