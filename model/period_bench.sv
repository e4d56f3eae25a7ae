`timescale 1ns/1ps

module period_bench;

    logic   en = 1'b0;
    logic   osc;
    logic   shorted;
    real    resistance;
    integer wanted;
    integer rises = 0;

    ensora_oscillator model (
        .en      (en),
        .osc     (osc),
        .shorted (shorted)
    );

    initial begin
        if (!$value$plusargs("resistance_ohm=%f", resistance))
            $fatal(1, "no +resistance_ohm given");
        if (!$value$plusargs("rises=%d", wanted))
            $fatal(1, "no +rises given");
        model.resistance_ohm = resistance;
        #100 en = 1'b1;
        // At most 50 us for each edge wanted
        repeat (wanted) #50_000;
        $fatal(1, "%0d of %0d rising edges in %0d us", rises, wanted, 50 * wanted);
    end

    always @(posedge shorted)
        $display("shorted %.4f", $realtime);

    always @(posedge osc) begin
        $display("rise %.4f", $realtime);
        rises = rises + 1;
        if (rises == wanted)
            $finish;
    end

endmodule
