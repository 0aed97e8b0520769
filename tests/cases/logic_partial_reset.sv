// trim_latch with q0 left out of the reset, for the reset test.
module trim_latch (
    input  logic rst_n,
    input  logic trim_load,
    input  logic d0,
    input  logic d1,
    input  logic d2,
    input  logic d3,
    output logic q0,
    output logic q1,
    output logic q2,
    output logic q3
);

    always_latch begin
        if (!rst_n) begin
            {q3, q2, q1} <= 3'b100;
        end else if (trim_load) begin
            {q3, q2, q1, q0} <= {d3, d2, d1, d0};
        end
    end

endmodule
