`timescale 1ns/1ps

module sequencer_tb;

    // half period rounded to the 1 ps precision keeps edge times exact
    localparam realtime HALF   = 15.152;
    localparam realtime PERIOD = 2.0 * HALF;
    localparam realtime SKEW   = 0.5;

    logic       trig = 1'b0;
    logic       en   = 1'b0;
    logic [5:0] nb   = 6'd0;
    logic       timeout = 1'b0;
    logic       wake;
    logic       fire;

    logic       trig_running = 1'b0;
    logic       trig_stopped = 1'b0;
    logic       hold_high    = 1'b0;
    int         errors       = 0;
    int         passed       = 0;
    realtime    last_rise;
    realtime    last_fall;

    sequencer dut (
        .trig(trig),
        .en  (en),
        .nb  (nb),
        .timeout(timeout),
        .wake(wake),
        .fire(fire)
    );

    // trigger source, which can stop low before a rising edge or high before a falling edge
    always begin
        wait (trig_running && !trig_stopped);
        trig = 1'b1;
        last_rise = $realtime;
        #HALF;
        wait (!hold_high);
        trig = 1'b0;
        last_fall = $realtime;
        #HALF;
    end

    // watchdog by trigger count, so a gate that never opens or closes ends the run
    initial begin
        repeat (2000) @(posedge trig);
        $fatal(1, "sequencer_tb: watchdog after 2000 trigger periods, %0d failures", errors);
    end

    // gated trigger pulses
    always @(posedge trig)
        if (fire === 1'b1)
            passed++;

    // outputs move only while trig is low, unless en or timeout clears them
    always @(wake or fire) begin
        if (trig !== 1'b0 && en !== 1'b0 && timeout !== 1'b1) begin
            $display("FAIL %0t: wake/fire changed while trig is high", $time);
            errors++;
        end
        if (wake !== fire) begin
            #0;
            if (wake !== fire) begin
                $display("FAIL %0t: wake %b and fire %b differ", $time, wake, fire);
                errors++;
            end
        end
    end

    // no x or z on the outputs once en has been low
    always @(wake or fire or trig) begin
        if ((^{wake, fire}) === 1'bx) begin
            $display("FAIL %0t: wake %b fire %b unknown", $time, wake, fire);
            errors++;
        end
    end

    // nothing wakes while the watchdog holds timeout
    always @(posedge wake or posedge fire) begin
        if (timeout === 1'b1) begin
            $display("FAIL %0t: wake %b fire %b rose with timeout high", $time, wake, fire);
            errors++;
        end
    end

    task automatic expect_at(input string what, input realtime got, input realtime want);
        if (got < want - 0.01 || got > want + 0.01) begin
            $display("FAIL %s: at %.3f ns, expected %.3f ns", what, got, want);
            errors++;
        end
    endtask

    task automatic burst(input int count, input bit after_fall);
        realtime reference;
        realtime opened;
        realtime closed;
        realtime end_edge;
        int      stop_at;

        en = 1'b0;
        nb = count[5:0];
        #(2.0 * PERIOD);
        passed = 0;

        if (after_fall)
            @(negedge trig);
        else
            @(posedge trig);
        reference = $realtime;
        #SKEW en = 1'b1;

        if (count == 0) begin
            repeat (8) @(negedge trig);
            #1;
            if (wake !== 1'b0 || fire !== 1'b0 || passed != 0) begin
                $display("FAIL nb=0: wake %b fire %b passed %0d", wake, fire, passed);
                errors++;
            end
            return;
        end

        @(posedge fire);
        opened = $realtime;
        expect_at($sformatf("nb=%0d open", count), opened,
                  reference + (after_fall ? 1.0 : 1.5) * PERIOD);
        if (wake !== 1'b1) begin
            $display("FAIL nb=%0d: wake not raised with fire", count);
            errors++;
        end

        @(posedge trig);
        expect_at($sformatf("nb=%0d first pulse", count), $realtime,
                  reference + (after_fall ? 1.5 : 2.0) * PERIOD);

        @(negedge fire);
        closed = $realtime;
        end_edge = opened + count * PERIOD;
        expect_at($sformatf("nb=%0d close", count), closed, end_edge);
        if (passed != count) begin
            $display("FAIL nb=%0d: %0d pulses passed", count, passed);
            errors++;
        end

        // done holds until en drops
        stop_at = passed;
        repeat (4) @(negedge trig);
        if (passed != stop_at || fire !== 1'b0 || wake !== 1'b0) begin
            $display("FAIL nb=%0d: gate reopened after the burst", count);
            errors++;
        end
    endtask

    task automatic abort(input int count, input int after_pulses);
        en = 1'b0;
        nb = count[5:0];
        #(2.0 * PERIOD);
        passed = 0;
        @(posedge trig);
        #SKEW en = 1'b1;
        wait (passed == after_pulses);
        #(PERIOD / 4.0);
        en = 1'b0;
        #0.001;
        if (wake !== 1'b0 || fire !== 1'b0) begin
            $display("FAIL abort: wake %b fire %b after en low", wake, fire);
            errors++;
        end
    endtask

    // TRIG stops after the given number of passed pulses, high within the last
    // one or low after it, and the watchdog's timeout follows three periods later.
    // TRIG then resumes with en still high, and the burst after en falls is full.
    task automatic timed_out(input int count, input int after_pulses, input bit stuck_high);
        int stop_at;

        en = 1'b0;
        timeout = 1'b0;
        nb = count[5:0];
        #(2.0 * PERIOD);
        passed = 0;
        @(posedge trig);
        #SKEW en = 1'b1;
        wait (passed == after_pulses);
        if (stuck_high)
            hold_high = 1'b1;
        else begin
            @(negedge trig);
            trig_stopped = 1'b1;
        end

        #(3.0 * PERIOD);
        if (passed != after_pulses || wake !== 1'b1 || fire !== 1'b1) begin
            $display("FAIL timeout nb=%0d: passed %0d, wake %b fire %b with trig stopped %s",
                     count, passed, wake, fire, stuck_high ? "high" : "low");
            errors++;
        end
        timeout = 1'b1;
        #0.001;
        if (wake !== 1'b0 || fire !== 1'b0) begin
            $display("FAIL timeout nb=%0d: wake %b fire %b after timeout", count, wake, fire);
            errors++;
        end

        // resumed trigger, en and timeout still high
        #(2.0 * PERIOD);
        stop_at = passed;
        hold_high = 1'b0;
        trig_stopped = 1'b0;
        repeat (count + 4) @(negedge trig);
        if (passed != stop_at || wake !== 1'b0 || fire !== 1'b0) begin
            $display("FAIL timeout nb=%0d: %0d pulses passed after the trigger resumed", count, passed - stop_at);
            errors++;
        end

        // en low clears the watchdog's latch
        en = 1'b0;
        #1.0 timeout = 1'b0;
        burst(count, 0);
    endtask

    initial begin
        // power-up with en low and trig idle, then enable
        #(3.0 * PERIOD);
        nb = 6'd4;
        en = 1'b1;
        #(PERIOD / 3.0);
        trig_running = 1'b1;
        @(posedge fire);
        if (last_fall != $realtime) begin
            $display("FAIL power-up: fire rose away from a trig fall");
            errors++;
        end
        wait (fire === 1'b0);
        if (passed != 4) begin
            $display("FAIL power-up: %0d pulses passed", passed);
            errors++;
        end

        for (int phase = 0; phase < 2; phase++) begin
            burst(0, phase);
            burst(1, phase);
            burst(2, phase);
            burst(3, phase);
            burst(7, phase);
            burst(32, phase);
            burst(62, phase);
            burst(63, phase);
        end

        abort(32, 5);
        burst(32, 0);

        timed_out(32, 5, 1'b1);
        timed_out(32, 9, 1'b0);
        timed_out(63, 62, 1'b1);
        timed_out(63, 40, 1'b0);
        timed_out(2, 1, 1'b0);

        en = 1'b0;
        #(2.0 * PERIOD);
        if (errors == 0) begin
            $display("PASS sequencer_tb");
            $finish;
        end
        $fatal(1, "sequencer_tb: %0d failures", errors);
    end

endmodule
