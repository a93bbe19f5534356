// ---------------------------------------------------------------- bench/logic/trx_ctrl_reset.sv
// Reset test: en low while tx is unknown

module trx_ctrl_reset;

    logic en, tx;
    wire  rx_on, rx_off;
    int   samples         = 0;
    int   unknown_outputs = 0;

    trx_ctrl dut (.en(en), .tx(tx), .rx_on(rx_on), .rx_off(rx_off));

    task automatic sample;
        #1;
        samples++;
        if ($isunknown(rx_on)) begin
            unknown_outputs++;
            $display("unknown: en=%b tx=%b rx_on=%b", en, tx, rx_on);
        end
        if ($isunknown(rx_off)) begin
            unknown_outputs++;
            $display("unknown: en=%b tx=%b rx_off=%b", en, tx, rx_off);
        end
    endtask

    initial begin
        en = 1'b0;
        tx = 1'bx;
        sample;
        tx = 1'bz;
        sample;

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
