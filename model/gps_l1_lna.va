// GPS L1 LNA macro, behavioural model of the RF path from rf_in to rf_out

`include "constants.vams"
`include "disciplines.vams"

module gps_l1_lna(rf_in, rf_out, vss);
    inout rf_in, rf_out, vss;
    electrical rf_in, rf_out, vss;
    electrical port, middle, gate, tank;
    branch (tank, vss) inductor;

    (* units = "ohm", desc = "series input resistance" *)
    parameter real r_in = 100 from (0:inf);
    (* units = "H", desc = "series input inductance" *)
    parameter real l_in = 1n from [0:inf);
    (* units = "F", desc = "input capacitance, whose voltage drives the transconductance" *)
    parameter real c_in = 300f from (0:inf);
    (* units = "S", desc = "transconductance" *)
    parameter real gm = 50m from [0:inf);
    (* units = "A/V^3", desc = "third-order transconductance" *)
    parameter real gm3 = 0;
    (* units = "ohm", desc = "tank resistance" *)
    parameter real r_tank = 300 from (0:inf);
    (* units = "H", desc = "tank inductance" *)
    parameter real l_tank = 10n from (0:inf);
    (* units = "F", desc = "tank capacitance" *)
    parameter real c_tank = 1p from [0:inf);
    (* units = "ohm", desc = "series resistance from the tank to rf_out" *)
    parameter real r_out = 10 from [0:inf);
    (* units = "V/sqrt(Hz)", desc = "input-referred noise voltage density, in series with rf_in" *)
    parameter real noise_voltage = 0 from [0:inf);

    real v;

    analog begin
        // input-referred noise
        V(rf_in, port) <+ white_noise(noise_voltage * noise_voltage, "input");

        // input: series R, L and C, with gm Ls / Cgs in r_in
        I(port, middle) <+ V(port, middle) / r_in;
        V(middle, gate) <+ l_in * ddt(I(middle, gate));
        I(gate, vss) <+ c_in * ddt(V(gate, vss));

        // transconductance with its third-order term
        v = V(gate, vss);
        I(tank, vss) <+ gm * v + gm3 * v * v * v;

        // output tank and series resistor
        I(tank, vss) <+ V(tank, vss) / r_tank + c_tank * ddt(V(tank, vss));
        V(inductor) <+ l_tank * ddt(I(inductor));
        V(tank, rf_out) <+ r_out * I(tank, rf_out);
    end
endmodule
