`timescale 1ns/1ps

module sequencer (
    input  logic       trig,
    input  logic       en,
    input  logic [5:0] nb,
    input  logic       timeout,
    output logic       wake,
    output logic       fire
);

    logic       en_sampled;
    logic       done;
    logic [5:0] count;
    logic [5:0] count_next;
    logic       run;

    assign count_next = count + 6'd1;

    // the watchdog holds timeout high until en falls, so it clears like en low
    assign run = en & ~timeout;

`ifndef SYNTHESIS
    // simulation sees no edge when en is already low at time zero, so the
    // reset that a low en holds in silicon is applied here
    initial begin
        if (en !== 1'b1 || timeout === 1'b1) begin
            en_sampled = 1'b0;
            wake       = 1'b0;
            fire       = 1'b0;
            done       = 1'b0;
            count      = 6'd0;
        end
    end
`endif

    // enable synchronizer, first stage
    always_ff @(posedge trig or negedge run) begin
        if (!run)
            en_sampled <= 1'b0;
        else
            en_sampled <= 1'b1;
    end

    // gate state, clocked on the falling edge so fire only moves while trig is low
    always_ff @(negedge trig or negedge run) begin
        if (!run) begin
            wake  <= 1'b0;
            fire  <= 1'b0;
            done  <= 1'b0;
            count <= 6'd0;
        end else if (fire) begin
            count <= count_next;
            if (count_next == nb) begin
                wake <= 1'b0;
                fire <= 1'b0;
                done <= 1'b1;
            end
        end else if (en_sampled && !done && nb != 6'd0) begin
            wake <= 1'b1;
            fire <= 1'b1;
        end
    end

endmodule
