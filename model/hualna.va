// hualna transconductance model

`include "disciplines.vams"

// Memoryless polynomial drain current about the operating point:
//   ids = i0 + k1 v + k2 v^2 + k3 v^3 + gds (vds - vds0) + gmb (vbs - vbs0),  v = vgs - vgs0
// Each device's capacitances and every passive sit outside, in the model network.
module hualna_gm(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;

    parameter real i0 = 0.0;
    parameter real k1 = 0.0;
    parameter real k2 = 0.0;
    parameter real k3 = 0.0;
    parameter real gds = 0.0;
    parameter real gmb = 0.0;
    parameter real vgs0 = 0.0;
    parameter real vds0 = 0.0;
    parameter real vbs0 = 0.0;

    real v;

    analog begin
        v = V(g, s) - vgs0;
        I(d, s) <+ i0 + k1*v + k2*v*v + k3*v*v*v
                   + gds*(V(d, s) - vds0) + gmb*(V(b, s) - vbs0);
    end
endmodule
