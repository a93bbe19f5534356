// Deliberately broken test input: a decoder whose case on tx lets an unknown tx through
module trx_ctrl (
    input  logic en,
    input  logic tx,
    output logic rx_on,
    output logic rx_off
);

    always @* begin
        case (tx)
            1'b0: rx_on = en;
            1'b1: rx_on = 1'b0;
        endcase
        rx_off = ~rx_on;
    end

endmodule
