`include "disciplines.vams"

module slicer(in, out);
    inout in, out;
    electrical in, out;
    real level;

    analog begin
        @(cross(V(in), +1))
            level = 1;
        I(out) <+ V(out) - transition(level, 0, 1n);
    end
endmodule
