// Drives the sinc3 decimator from a stimulus file of {reset, din} per clock period and writes each new word.
`timescale 1ns / 1ps

module sinc3_bench;

    localparam DEPTH = 65536;

    reg         clk;
    reg         reset;
    reg         din;
    wire [21:0] word;
    wire        strobe;

    reg [1:0]         stimulus [0:DEPTH-1];
    reg [8*1024-1:0]  stimulus_name;
    reg [8*1024-1:0]  output_name;
    integer           periods;
    integer           period;
    integer           handle;

    sinc3 decimator (
        .clk(clk),
        .reset(reset),
        .din(din),
        .word(word),
        .strobe(strobe)
    );

    initial begin
        // plusargs
        if (!$value$plusargs("stimulus=%s", stimulus_name))
            $fatal(1, "missing +stimulus=FILE");
        if (!$value$plusargs("periods=%d", periods))
            $fatal(1, "missing +periods=N");
        if (!$value$plusargs("output=%s", output_name))
            $fatal(1, "missing +output=FILE");
        if (periods < 1 || periods > DEPTH)
            $fatal(1, "+periods=%0d is outside 1 to %0d", periods, DEPTH);

        // $readmemb only reports a missing file and carries on with x, so the file is opened here first.
        handle = $fopen(stimulus_name, "r");
        if (handle == 0)
            $fatal(1, "cannot open the stimulus file %0s", stimulus_name);
        $fclose(handle);
        $readmemb(stimulus_name, stimulus, 0, periods - 1);

        handle = $fopen(output_name, "w");
        if (handle == 0)
            $fatal(1, "cannot open the output file %0s", output_name);

        // one line per period, applied while CLK is low
        clk = 1'b0;
        for (period = 0; period < periods; period = period + 1) begin
            if (stimulus[period][1] !== 1'b0 && stimulus[period][1] !== 1'b1)
                $fatal(1, "reset is %b at period %0d; it must be 0 or 1", stimulus[period][1], period);
            {reset, din} = stimulus[period];

            #25 clk = 1'b1;
            #5;
            if (strobe !== 1'b0 && strobe !== 1'b1)
                $fatal(1, "STROBE is %b after the rising edge of period %0d", strobe, period);
            if (strobe)
                $fwrite(handle, "%0d %b\n", period, word);

            #20 clk = 1'b0;
        end

        $fclose(handle);
        $finish;
    end

endmodule
