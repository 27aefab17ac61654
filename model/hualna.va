// hualna transconductance model

`include "disciplines.vams"

// Memoryless polynomial drain current about the operating point, in the gate voltage
// v = vgs - vgs0 and the drain voltage u = vds - vds0, every term v^m u^n with m + n <= 7:
//   ids = i0 + k1 v + k2 v^2 + k3 v^3 + gds u + k11 v u + k02 u^2 + k21 v^2 u + k12 v u^2
//         + k03 u^3 + sum of kMN v^M u^N over M + N from 4 to 7 + gmb (vbs - vbs0)
// The two-tone runs set the cubic's terms only; the compression sweep sets them all.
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
    parameter real k40 = 0.0;
    parameter real k31 = 0.0;
    parameter real k22 = 0.0;
    parameter real k13 = 0.0;
    parameter real k04 = 0.0;
    parameter real k50 = 0.0;
    parameter real k41 = 0.0;
    parameter real k32 = 0.0;
    parameter real k23 = 0.0;
    parameter real k14 = 0.0;
    parameter real k05 = 0.0;
    parameter real k60 = 0.0;
    parameter real k51 = 0.0;
    parameter real k42 = 0.0;
    parameter real k33 = 0.0;
    parameter real k24 = 0.0;
    parameter real k15 = 0.0;
    parameter real k06 = 0.0;
    parameter real k70 = 0.0;
    parameter real k61 = 0.0;
    parameter real k52 = 0.0;
    parameter real k43 = 0.0;
    parameter real k34 = 0.0;
    parameter real k25 = 0.0;
    parameter real k16 = 0.0;
    parameter real k07 = 0.0;
    parameter real gmb = 0.0;
    parameter real vgs0 = 0.0;
    parameter real vds0 = 0.0;
    parameter real vbs0 = 0.0;

    real v, u, v2, v3, v4, v5, v6, v7, u2, u3, u4, u5, u6, u7, high;

    analog begin
        v = V(g, s) - vgs0;
        u = V(d, s) - vds0;

        // powers by products, which keep the sign of a negative base
        v2 = v*v; v3 = v2*v; v4 = v3*v; v5 = v4*v; v6 = v5*v; v7 = v6*v;
        u2 = u*u; u3 = u2*u; u4 = u3*u; u5 = u4*u; u6 = u5*u; u7 = u6*u;
        high = k40*v4 + k31*v3*u + k22*v2*u2 + k13*v*u3 + k04*u4
               + k50*v5 + k41*v4*u + k32*v3*u2 + k23*v2*u3 + k14*v*u4 + k05*u5
               + k60*v6 + k51*v5*u + k42*v4*u2 + k33*v3*u3 + k24*v2*u4 + k15*v*u5 + k06*u6
               + k70*v7 + k61*v6*u + k52*v5*u2 + k43*v4*u3 + k34*v3*u4 + k25*v2*u5
               + k16*v*u6 + k07*u7;

        I(d, s) <+ i0 + k1*v + k2*v*v + k3*v*v*v
                   + gds*u + k11*v*u + k02*u*u + k21*v*v*u + k12*v*u*u + k03*u*u*u
                   + high + gmb*(V(b, s) - vbs0);
    end
endmodule
