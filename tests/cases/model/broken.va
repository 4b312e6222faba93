`include "disciplines.vams"

module broken(a, b);
    inout a, b;
    electrical a, b;
    analog begin
        I(a, b) <+ V(a, b) / ;
    end
endmodule
