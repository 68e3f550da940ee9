// Sixteen-way selection

// The flow's area mapping splits a 4:1 selection into about ten NAND-type cells, so each bit
// instantiates the kit's 4:1 mux cells instead: four on the low select bits, one on the high ones.
module select16 #(
    parameter int WIDTH = 1
) (
    input  logic [16 * WIDTH - 1:0] choices,
    input  logic [3:0]              select,
    output logic [WIDTH - 1:0]      chosen
);

    for (genvar b = 0; b < WIDTH; b++) begin : bits
        logic [3:0] quarter;

        for (genvar g = 0; g < 4; g++) begin : groups
            sg13g2_mux4_1 low (
                .X(quarter[g]),
                .A0(choices[WIDTH * (4 * g) + b]),
                .A1(choices[WIDTH * (4 * g + 1) + b]),
                .A2(choices[WIDTH * (4 * g + 2) + b]),
                .A3(choices[WIDTH * (4 * g + 3) + b]),
                .S0(select[0]),
                .S1(select[1])
            );
        end

        sg13g2_mux4_1 high (
            .X(chosen[b]),
            .A0(quarter[0]),
            .A1(quarter[1]),
            .A2(quarter[2]),
            .A3(quarter[3]),
            .S0(select[2]),
            .S1(select[3])
        );
    end

endmodule
