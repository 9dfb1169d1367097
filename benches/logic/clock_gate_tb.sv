// Clock gate against its enable: counts gated edges and edges out of place
`timescale 1ns/1ps
module clock_gate_tb;

    logic clock = 1'b0, enable = 1'b0;
    wire gated_clock;

    rx_clock_gate gate (.clock, .enable, .gated_clock);

    always #2 clock = ~clock;

    int seed, cycles, expected, seen, misplaced, enabled_cycles, disabled_cycles;
    realtime last_rise;

    // the enable that the gate must pass is the one held at the end of the low phase
    always @(posedge clock) begin
        last_rise = $realtime;
        if (enable) begin
            expected++;
            enabled_cycles++;
        end else begin
            disabled_cycles++;
        end
    end

    // gated edges only with the clock's own, never on an enable change
    always @(posedge gated_clock) begin
        seen++;
        if ($realtime != last_rise || clock !== 1'b1)
            misplaced++;
    end

    always @(negedge gated_clock)
        if (clock !== 1'b0)
            misplaced++;

    // Runs of random length with the enable high or low, each change at a
    // random time in either phase, and single-cycle pulses between them. No
    // change falls on a clock edge, where the bench's reference would race.
    initial begin
        if (!$value$plusargs("seed=%d", seed)) $fatal(1, "no +seed");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
        void'($urandom(seed));
        for (int cycle = 0; cycle < cycles; cycle++) begin
            #(0.25 + 3.5 * ($urandom % 1000) / 1000.0);
            if ($urandom % 4 == 0)
                enable = ~enable;
            @(posedge clock);
        end
        #10;
        $display("edges %0d %0d", seen, expected);
        $display("misplaced %0d", misplaced);
        $display("cycles %0d %0d", enabled_cycles, disabled_cycles);
        $finish;
    end

endmodule
