// slice2 testbench, results for model/check_block.py
`timescale 1ns / 1ps

module slice2_tb;
    localparam real PERIOD = 4.0;
    localparam real SAMPLE_AHEAD = 0.05;
    localparam integer VECTORS = 32;
    localparam integer LATENCY = 2;

    reg CLK = 1'b0;
    reg [1:0] A = 2'b00;
    reg [1:0] B = 2'b00;
    reg CI = 1'b0;
    wire [1:0] S;
    wire CO;
    wire [1:0] T;
    wire TC;

    slice2 dut (.CLK(CLK), .A(A), .B(B), .CI(CI), .S(S), .CO(CO), .T(T), .TC(TC));

    // rising edges at PERIOD/2 + n*PERIOD
    always #(PERIOD / 2.0) CLK = ~CLK;

    string result_path;
    string static_path;
    string wave_path;
    integer spacing;
    integer result_file;
    integer static_file;
    reg applied;
    integer edge_count;
    integer vector;
    integer sampled;

    // output delay after the rising edge, zero if the specify blocks are ignored
    real rise_time = 0.0;
    real delay_min = 1.0e9;
    real delay_max = 0.0;
    always @(posedge CLK)
        rise_time = $realtime;
    always @(S or CO) begin
        if ($realtime - rise_time < delay_min)
            delay_min = $realtime - rise_time;
        if ($realtime - rise_time > delay_max)
            delay_max = $realtime - rise_time;
    end

    task automatic wait_until(input real when);
        #(when - $realtime);
    endtask

    initial begin
        if (!$value$plusargs("result=%s", result_path))
            result_path = "slice2_results.txt";
        if (!$value$plusargs("static=%s", static_path))
            static_path = "slice2_static.txt";
        if (!$value$plusargs("spacing=%d", spacing))
            spacing = 2;
        if (spacing < 1) begin
            $display("slice2_tb: spacing %0d is not a whole number of cycles", spacing);
            $finish;
        end
        if ($value$plusargs("vcd=%s", wave_path)) begin
            $dumpfile(wave_path);
            $dumpvars(0, slice2_tb);
        end

        result_file = $fopen(result_path, "w");
        if (result_file == 0) begin
            $display("slice2_tb: cannot open %0s", result_path);
            $finish;
        end
        static_file = $fopen(static_path, "w");
        if (static_file == 0) begin
            $display("slice2_tb: cannot open %0s", static_path);
            $finish;
        end

        vector = 0;
        sampled = 0;
        for (edge_count = 0; sampled < VECTORS; edge_count = edge_count + 1) begin
            // operands move in the middle of the low phase
            wait_until(edge_count * PERIOD + PERIOD / 4.0);
            applied = 1'b0;
            if (vector < VECTORS && edge_count % spacing == 0) begin
                {A, B, CI} = vector[4:0];
                vector = vector + 1;
                applied = 1'b1;
            end

            // sum of the pair taken LATENCY edges back
            wait_until(edge_count * PERIOD + PERIOD / 2.0 - SAMPLE_AHEAD);
            if (applied)
                $fdisplay(static_file, "%0d %0d %0d %0d %0d", A, B, CI, T, TC);
            if (edge_count >= LATENCY && (edge_count - LATENCY) % spacing == 0
                    && sampled < vector) begin
                $fdisplay(result_file, "%0d %0d %0d %0d %0d",
                          sampled[4:3], sampled[2:1], sampled[0], S, CO);
                sampled = sampled + 1;
            end
        end

        $fclose(result_file);
        $fclose(static_file);
        $display("slice2_tb: %0d vectors, spacing %0d, written to %0s",
                 sampled, spacing, result_path);
        $display("slice2_tb: S and CO move %.3f to %.3f ns after CLK rises",
                 delay_min, delay_max);
        $finish;
    end
endmodule
