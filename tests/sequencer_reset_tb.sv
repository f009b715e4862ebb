`timescale 1ns/1ps

// one sequencer from power-up with its flops unknown, reset by en falling
module reset_case #(
    parameter string NAME       = "",
    parameter bit    EN_UNKNOWN = 1'b0,
    parameter bit    TRIG_EARLY = 1'b0,
    parameter bit    TIMEOUT_UNKNOWN = 1'b0
) (
    output int unknowns,
    output bit started_unknown,
    output bit done
);

    localparam realtime HALF    = 15.152;
    localparam realtime EN_FALL = 100.0;
    localparam realtime SETTLE  = 5.0;
    localparam realtime EN_RISE = 200.0;
    localparam int      CYCLES  = 24;

    // en is driven from its declaration, so it is already high or unknown when
    // the design's time-zero block looks at it
    logic       trig = 1'b0;
    logic       en   = EN_UNKNOWN ? 1'bx : 1'b1;
    logic [5:0] nb   = 6'd3;
    logic       timeout = TIMEOUT_UNKNOWN ? 1'bx : 1'b0;
    logic       wake;
    logic       fire;
    bit         watching = 1'b0;

    sequencer dut (
        .trig(trig),
        .en  (en),
        .nb  (nb),
        .timeout(timeout),
        .wake(wake),
        .fire(fire)
    );

    task automatic check(input string when);
        if ($isunknown(wake)) begin
            $display("UNKNOWN %s, %s, %0t: wake %b", NAME, when, $time, wake);
            unknowns++;
        end
        if ($isunknown(fire)) begin
            $display("UNKNOWN %s, %s, %0t: fire %b", NAME, when, $time, fire);
            unknowns++;
        end
    endtask

    always @(wake or fire or trig)
        if (watching)
            check("event");

    initial begin
        unknowns = 0;
        started_unknown = 1'b0;
        done = 1'b0;

        // trigger edges with the flops still unknown
        if (TRIG_EARLY)
            repeat (2) begin
                #HALF trig = 1'b1;
                #HALF trig = 1'b0;
            end

        #(EN_FALL - 1.0 - $realtime);
        started_unknown = $isunknown({wake, fire});
        #1.0 en = 1'b0;
        // the watchdog's latch is clear once en is low
        timeout = 1'b0;
        #SETTLE;
        watching = 1'b1;
        check("reset");

        // a short burst after the reset, with the outputs watched throughout
        #(EN_RISE - $realtime);
        fork
            repeat (CYCLES) begin
                #HALF trig = 1'b1;
                #HALF trig = 1'b0;
            end
            #(0.5 + HALF) en = 1'b1;
        join
        check("end");
        en = 1'b0;
        #SETTLE;
        check("reset again");
        watching = 1'b0;
        done = 1'b1;
    end

endmodule

module sequencer_reset_tb;

    int unknowns[4];
    bit started_unknown[4];
    bit done[4];

    reset_case #(.NAME("en high, trig idle"))
        idle (.unknowns(unknowns[0]), .started_unknown(started_unknown[0]), .done(done[0]));
    reset_case #(.NAME("en high, trig running"), .TRIG_EARLY(1'b1))
        running (.unknowns(unknowns[1]), .started_unknown(started_unknown[1]), .done(done[1]));
    reset_case #(.NAME("en unknown"), .EN_UNKNOWN(1'b1), .TRIG_EARLY(1'b1))
        unknown (.unknowns(unknowns[2]), .started_unknown(started_unknown[2]), .done(done[2]));
    reset_case #(.NAME("timeout unknown"), .TIMEOUT_UNKNOWN(1'b1), .TRIG_EARLY(1'b1))
        watchdog (.unknowns(unknowns[3]), .started_unknown(started_unknown[3]), .done(done[3]));

    initial begin
        int total;

        #2000;
        if (!(done[0] && done[1] && done[2] && done[3]))
            $fatal(1, "sequencer_reset_tb: a case did not finish");

        // with en high from time zero nothing but the reset can clear the flops,
        // so a case that starts known would prove nothing
        if (!started_unknown[0] || !started_unknown[1])
            $fatal(1, "sequencer_reset_tb: outputs known before the first reset");

        total = unknowns[0] + unknowns[1] + unknowns[2] + unknowns[3];
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
