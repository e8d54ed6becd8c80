// Comparator model testbench
`timescale 1ns / 1ps

module comparator_tb;
    // The expected delays come from the caller (iverilog -P), so this file holds no measured figure.
    parameter real RISE_NS = 0.0;
    parameter real FALL_NS = 0.0;

    // one step of the time precision either side of an edge
    localparam real STEP_NS = 0.001;
    localparam real VCM = 1.2;
    localparam real OVERDRIVE = 0.01;
    localparam real FAR = 0.1;

    reg vdd = 1'b1;
    reg vss = 1'b0;
    reg ibias = 1'b1;
    real inp = VCM - FAR;
    real inn = VCM;
    wire out;
    integer checks = 0;
    integer failures = 0;

    // Connect by position, so that a model with its ports in another order fails.
    comparator dut (vdd, vss, inp, inn, ibias, out);

    task expect_out(input expected, input [8*48-1:0] what);
        begin
            checks = checks + 1;
            if (out !== expected) begin
                failures = failures + 1;
                $display("FAIL: %0s: out is %b at %0.3f ns, expected %b", what, out, $realtime, expected);
            end else begin
                $display("ok: %0s: out is %b at %0.3f ns", what, out, $realtime);
            end
        end
    endtask

    task settle;
        #(RISE_NS + FALL_NS + 1.0);
    endtask

    initial begin
        if (RISE_NS <= 0.0 || FALL_NS <= 0.0)
            $fatal(1, "FAIL: pass RISE_NS and FALL_NS with iverilog -P");
        $display("expecting a rise of %0.3f ns and a fall of %0.3f ns", RISE_NS, FALL_NS);

        // start with inp far below inn
        settle;
        expect_out(1'b0, "inp far below inn");

        // step inp just above inn
        inp = VCM + OVERDRIVE;
        #(RISE_NS - STEP_NS) expect_out(1'b0, "just before the rise");
        #(2.0 * STEP_NS) expect_out(1'b1, "just after the rise");

        // step from far above to just below
        inp = VCM + FAR;
        settle;
        expect_out(1'b1, "inp far above inn");
        inp = VCM - OVERDRIVE;
        #(FALL_NS - STEP_NS) expect_out(1'b1, "just before the fall");
        #(2.0 * STEP_NS) expect_out(1'b0, "just after the fall");

        // lose each supply in turn
        vdd = 1'b0;
        #STEP_NS expect_out(1'bx, "vdd at 0");
        vdd = 1'b1;
        settle;
        expect_out(1'b0, "vdd back at 1");
        vss = 1'b1;
        #STEP_NS expect_out(1'bx, "vss at 1");
        vss = 1'b0;
        ibias = 1'bz;
        #STEP_NS expect_out(1'bx, "ibias floating");
        ibias = 1'b1;
        settle;
        expect_out(1'b0, "supplies and bias restored");

        // make an input unknown
        inn = $bitstoreal(64'h7FF8000000000000);
        #STEP_NS expect_out(1'bx, "inn unknown (NaN)");
        inn = VCM;
        settle;
        expect_out(1'b0, "inn known again");

        // make the inputs equal
        inp = VCM;
        #((RISE_NS < FALL_NS ? RISE_NS : FALL_NS) + STEP_NS) expect_out(1'bx, "inputs equal");

        if (failures != 0)
            $fatal(1, "FAIL: %0d of %0d checks failed", failures, checks);
        $display("PASS: %0d checks", checks);
        $finish;
    end
endmodule
