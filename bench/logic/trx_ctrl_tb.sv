// ---------------------------------------------------------------- bench/logic/trx_ctrl_tb.sv
// Self-checking decoder testbench against a reference model

module trx_ctrl_tb;

    logic en, tx;
    wire  rx_on, rx_off;
    int   checks   = 0;
    int   failures = 0;

    trx_ctrl dut (.en(en), .tx(tx), .rx_on(rx_on), .rx_off(rx_off));

    // reference model, {rx_on, rx_off}
    function automatic logic [1:0] expected(input logic enable, input logic transmit);
        logic receive;
        receive = (enable == 1'b1) && (transmit == 1'b0);
        return {receive, !receive};
    endfunction

    task automatic check(input string step);
        logic [1:0] want;
        #1;
        want = expected(en, tx);
        checks++;
        if (rx_on !== want[1]) begin
            failures++;
            $display("mismatch: %s en=%b tx=%b rx_on=%b, expected %b", step, en, tx, rx_on, want[1]);
        end
        if (rx_off !== want[0]) begin
            failures++;
            $display("mismatch: %s en=%b tx=%b rx_off=%b, expected %b", step, en, tx, rx_off, want[0]);
        end
    endtask

    // Every start and end pair, reached by changing en first and then tx,
    // and again in the other order, with a check after each change.
    initial begin
        for (int start = 0; start < 4; start++) begin
            for (int stop = 0; stop < 4; stop++) begin
                for (int en_first = 1; en_first >= 0; en_first--) begin
                    {en, tx} = start[1:0];
                    check("start");
                    if (en_first) begin
                        en = stop[1];
                        check("en changed");
                        tx = stop[0];
                        check("then tx changed");
                    end else begin
                        tx = stop[0];
                        check("tx changed");
                        en = stop[1];
                        check("then en changed");
                    end
                end
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
