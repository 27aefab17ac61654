// hualna transconductance model

`include "disciplines.vams"

// Memoryless polynomial drain current about the operating point, in the gate voltage
// v = vgs - vgs0 and the drain voltage u = vds - vds0, every term v^m u^n with m + n <= 3:
//   ids = i0 + k1 v + k2 v^2 + k3 v^3 + gds u + k11 v u + k02 u^2 + k21 v^2 u + k12 v u^2
//         + k03 u^3 + gmb (vbs - vbs0)
// Each device's capacitances and every passive sit outside, in the model network.
module hualna_gm(d, g, s, b);
    inout d, g, s, b;
    electrical d, g, s, b;

    parameter real i0 = 0.0;
    parameter real k1 = 0.0;
    parameter real k2 = 0.0;
    parameter real k3 = 0.0;
    parameter real gds = 0.0;
    parameter real k11 = 0.0;
    parameter real k02 = 0.0;
    parameter real k21 = 0.0;
    parameter real k12 = 0.0;
    parameter real k03 = 0.0;
    parameter real gmb = 0.0;
    parameter real vgs0 = 0.0;
    parameter real vds0 = 0.0;
    parameter real vbs0 = 0.0;

    real v, u;

    analog begin
        v = V(g, s) - vgs0;
        u = V(d, s) - vds0;
        I(d, s) <+ i0 + k1*v + k2*v*v + k3*v*v*v
                   + gds*u + k11*v*u + k02*u*u + k21*v*v*u + k12*v*u*u + k03*u*u*u
                   + gmb*(V(b, s) - vbs0);
    end
endmodule
