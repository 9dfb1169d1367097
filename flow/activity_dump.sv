// Pin activity of the gate-level rx_digital in the logic bench, from the
// first rise of lock to the end of the case
`timescale 1ps/1ps
module activity_dump;

    // Two levels dump the cells' own ports, which the power analysis looks
    // up by pin. Deeper levels only hold the cell models' internal nets.
    initial begin
        @(posedge logic_bench.lock);
        $dumpfile("activity.vcd");
        $dumpvars(2, logic_bench.dut);
    end

endmodule
