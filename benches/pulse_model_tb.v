// Pulse replay testbench of the comparator model
`timescale 1ns / 1ps

module pulse_model_tb;
    // The model starts at x, so the first sample is held this long before the replay.
    localparam real SETTLE_NS = 100000.0;
    localparam real VCM = 1.2;

    reg vdd = 1'b1;
    reg vss = 1'b0;
    reg ibias = 1'b1;
    real inp = VCM;
    real inn = VCM;
    wire out;
    reg counting = 1'b0;
    real start = 0.0;
    integer edges = 0;

    // Connect by position, as the netlist does.
    comparator dut (vdd, vss, inp, inn, ibias, out);

    // count the edges of out
    always @(out) begin
        if (counting) begin
            if (out !== 1'b0 && out !== 1'b1)
                $fatal(1, "pulse_model_tb: out is %b at %0.3f ns of the replay", out, $realtime - start);
            edges = edges + 1;
            $display("pulse_model_tb: out is %b at %0.3f ns of the replay", out, $realtime - start);
        end
    end

    initial begin : replay
        reg [8*1024-1:0] path;
        integer file;
        integer count;
        integer samples;
        real seconds;
        real drive;

        // open the input
        if (!$value$plusargs("input=%s", path))
            $fatal(1, "pulse_model_tb: name the input with +input=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "pulse_model_tb: cannot open %0s", path);

        // settle on the first sample
        count = $fscanf(file, "%f %f\n", seconds, drive);
        if (count != 2 || seconds != 0.0)
            $fatal(1, "pulse_model_tb: %0s does not start with a sample at time 0", path);
        inp = VCM + drive;
        #(SETTLE_NS);
        if (out !== (drive > 0.0))
            $fatal(1, "pulse_model_tb: out is %b after %0.0f ns at %0.6f V, not settled", out, SETTLE_NS, drive);
        $display("pulse_model_tb: out settled at %b", out);

        // replay the rest
        counting = 1'b1;
        start = $realtime;
        samples = 1;
        forever begin
            count = $fscanf(file, "%f %f\n", seconds, drive);
            if (count == -1)
                break;
            if (count != 2)
                $fatal(1, "pulse_model_tb: sample %0d of %0s cannot be read", samples + 1, path);
            if (start + seconds * 1e9 < $realtime)
                $fatal(1, "pulse_model_tb: sample %0d of %0s goes back in time", samples + 1, path);
            #(start + seconds * 1e9 - $realtime);
            inp = VCM + drive;
            samples = samples + 1;
        end
        $fclose(file);

        // let the last changes through
        #(SETTLE_NS);
        $display("pulse_model_tb: replayed %0d samples over %0.3f ns", samples, seconds * 1e9);
        $display("model_edges = %0d", edges);
        $finish;
    end
endmodule
