// Alexander votes on hand-made words: one line in (data, edge in hex), vote and counts out.
// Each word is presented after a rising edge, as the demux does, and its result is read
// two rising edges later.
`timescale 1ns/1ps
module alexander_tb;

    logic clock = 1'b0, reset_n = 1'b0;
    logic [7:0] data_in = '0, edge_in = '0;
    wire [1:0] vote;
    wire [3:0] transitions, bad_edges;
    wire [7:0] data_word, edge_word, data_previous, edge_previous;

    rx_alexander alexander (.clock, .reset_n, .data_in, .edge_in, .vote, .transitions, .bad_edges,
                            .data_word, .edge_word, .data_previous, .edge_previous);

    always #2 clock = ~clock;

    int file, presented = 0;
    string path;
    logic [7:0] data, edges;

    initial begin
        if (!$value$plusargs("words=%s", path)) $fatal(1, "no +words");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        #5 reset_n = 1'b1;
        while ($fscanf(file, "%h %h\n", data, edges) == 2) begin
            @(posedge clock);
            #0.4;
            if (presented >= 2)
                $display("word %0d %0d %0d", $signed(vote), transitions, bad_edges);
            presented++;
            data_in = data;
            edge_in = edges;
        end
        repeat (2) begin
            @(posedge clock);
            #0.4 $display("word %0d %0d %0d", $signed(vote), transitions, bad_edges);
        end
        $finish;
    end

endmodule
