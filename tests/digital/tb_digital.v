// Icarus testbench of the digital RTL: two conversions per window, from the
// task calls that tests/digital/digital.test writes to windows.vh, each
// printed as name, conversion, code, overflow bit and done time in clock
// periods after st rose. The buffer outputs rest at the level before their
// edges through the hold and each precharge, switch at the window's edges
// after st rises and are back at rest a quarter period after st falls.
`timescale 1ns / 1ps
module tb_digital;
    localparam real PERIOD = 400.0;
    localparam integer CONVERSIONS = 2;
    localparam real WATCHDOG = 5000.0;

    reg clk = 1'b0;
    reg por = 1'b1;
    reg outp = 1'b0;
    reg outc = 1'b0;
    wire window = outp ^ outc;
    wire st, done, phi1, phi2, overflow;
    wire code0, code1, code2, code3, code4, code5, code6, code7, code8;

    tsense_digital dut (
        .clk(clk), .por(por), .outp(outp), .outc(outc), .window(window),
        .st(st), .done(done), .phi1(phi1), .phi2(phi2), .overflow(overflow),
        .code0(code0), .code1(code1), .code2(code2), .code3(code3), .code4(code4),
        .code5(code5), .code6(code6), .code7(code7), .code8(code8)
    );

    always #(PERIOD / 2) clk = ~clk;

    // A second edge below zero never comes; rising selects outputs that
    // rest low and rise at their edges.
    task run_window(input [8*32-1:0] name, input real first, input real second,
                    input integer p_first, input integer rising);
        real start;
        integer periods, conversion, ended;
        begin
            por = 1'b1;
            outp = !rising;
            outc = !rising;
            #(1000.0);
            por = 1'b0;
            for (conversion = 1; conversion <= CONVERSIONS; conversion = conversion + 1) begin
                @(posedge st);
                start = $realtime;
                ended = 0;
                fork : conversion_run
                    begin
                        #(first * PERIOD);
                        if (p_first) outp = rising; else outc = rising;
                        if (second >= 0.0) begin
                            #((second - first) * PERIOD);
                            if (p_first) outc = rising; else outp = rising;
                        end
                        #(WATCHDOG * PERIOD);
                        disable conversion_run;
                    end
                    begin
                        @(posedge done);
                        ended = 1;
                        disable conversion_run;
                    end
                join
                if (!ended) begin
                    $display("%0s %0d no done %0d periods after the last edge", name, conversion, $rtoi(WATCHDOG));
                    $finish;
                end
                periods = $rtoi(($realtime - start) / PERIOD + 0.5);
                #1;
                $display("%0s %0d code = %0d overflow = %0d done = %0d", name, conversion,
                    {code8, code7, code6, code5, code4, code3, code2, code1, code0}, overflow, periods);
                #(PERIOD / 4.0 - 1.0);
                outp = !rising;
                outc = !rising;
            end
        end
    endtask

    initial begin
        `include "windows.vh"
        $finish;
    end
endmodule
