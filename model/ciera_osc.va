// CIERA behavioural model: four LC cores with amplitude-limited negative conductance on the coupling ring

`include "disciplines.vams"

module ciera_osc(p0, n0, p1, n1, p2, n2, p3, n3);
    inout p0, n0, p1, n1, p2, n2, p3, n3;
    electrical p0, n0, p1, n1, p2, n2, p3, n3;

    // tank, differential across P and N
    parameter real l = 2.5e-9 from (0:inf);
    parameter real c = 1.7e-12 from (0:inf);
    parameter real rp = 350 from (0:inf);

    // capacitance of each core against c, for detuned runs
    (* type="instance" *) parameter real detune0 = 0 from (-0.5:0.5);
    (* type="instance" *) parameter real detune1 = 0 from (-0.5:0.5);
    (* type="instance" *) parameter real detune2 = 0 from (-0.5:0.5);
    (* type="instance" *) parameter real detune3 = 0 from (-0.5:0.5);

    // cross-coupled pair: i(v) = -(i0 tanh(v/v0) + g1 v) / (1 + (v^2/vk^2)^m)
    parameter real i0 = 2.3e-3 from (0:inf);
    parameter real v0 = 0.1 from (0:inf);
    parameter real g1 = 0;
    parameter real vk = 1.5 from (0:inf);
    parameter real m = 4 from [1:inf);

    // coupling switch on each of P and N, time-variant equivalent resistance
    parameter real req = 100 from (0:inf);

    // enabled cores; a link conducts when both of its cores are enabled
    (* type="instance" *) parameter integer en0 = 1 from [0:1];
    (* type="instance" *) parameter integer en1 = 1 from [0:1];
    (* type="instance" *) parameter integer en2 = 1 from [0:1];
    (* type="instance" *) parameter integer en3 = 1 from [0:1];

    // DC path of each tank node, which the differential model leaves floating
    parameter real rref = 1e6 from (0:inf);

    branch (p0, n0) coil0, tank0;
    branch (p1, n1) coil1, tank1;
    branch (p2, n2) coil2, tank2;
    branch (p3, n3) coil3, tank3;

    analog function real pair;
        input v, i0, v0, g1, vk, m;
        real v, i0, v0, g1, vk, m;
        pair = -(i0 * tanh(v / v0) + g1 * v) / (1 + pow(v * v / (vk * vk), m));
    endfunction

    analog begin
        // inductors
        V(coil0) <+ l * ddt(I(coil0));
        V(coil1) <+ l * ddt(I(coil1));
        V(coil2) <+ l * ddt(I(coil2));
        V(coil3) <+ l * ddt(I(coil3));

        // capacitance, loss and pair
        I(tank0) <+ c * (1 + detune0) * ddt(V(tank0)) + V(tank0) / rp
            + en0 * pair(V(tank0), i0, v0, g1, vk, m);
        I(tank1) <+ c * (1 + detune1) * ddt(V(tank1)) + V(tank1) / rp
            + en1 * pair(V(tank1), i0, v0, g1, vk, m);
        I(tank2) <+ c * (1 + detune2) * ddt(V(tank2)) + V(tank2) / rp
            + en2 * pair(V(tank2), i0, v0, g1, vk, m);
        I(tank3) <+ c * (1 + detune3) * ddt(V(tank3)) + V(tank3) / rp
            + en3 * pair(V(tank3), i0, v0, g1, vk, m);

        // ring links 01 12 23 30, like nodes
        I(p0, p1) <+ en0 * en1 * V(p0, p1) / req;
        I(n0, n1) <+ en0 * en1 * V(n0, n1) / req;
        I(p1, p2) <+ en1 * en2 * V(p1, p2) / req;
        I(n1, n2) <+ en1 * en2 * V(n1, n2) / req;
        I(p2, p3) <+ en2 * en3 * V(p2, p3) / req;
        I(n2, n3) <+ en2 * en3 * V(n2, n3) / req;
        I(p3, p0) <+ en3 * en0 * V(p3, p0) / req;
        I(n3, n0) <+ en3 * en0 * V(n3, n0) / req;

        // node references
        I(p0) <+ V(p0) / rref;
        I(n0) <+ V(n0) / rref;
        I(p1) <+ V(p1) / rref;
        I(n1) <+ V(n1) / rref;
        I(p2) <+ V(p2) / rref;
        I(n2) <+ V(n2) / rref;
        I(p3) <+ V(p3) / rref;
        I(n3) <+ V(n3) / rref;
    end
endmodule
