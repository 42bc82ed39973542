// ferrule behavioural model, linearised at 10 mA and fitted per corner by ferrule/model.py
`include "disciplines.vams"

module ferrule_model(vin, vss, vout, vref, bulk, trim0, trim1, bulk_off);
    inout vin, vss, vout, vref, bulk, trim0, trim1, bulk_off;
    electrical vin, vss, vout, vref, bulk, trim0, trim1, bulk_off;
    electrical fb, ea, drive, ripple;

    // operating point of the fit
    parameter real vin_op = 1.8;
    parameter real vout_op = 1.5;
    parameter real ea_op = 0.65;
    parameter real i_load = 10e-3;
    parameter real well_offset = 0.064;

    // divider
    parameter real beta = 0.4;
    parameter real r_div = 150e3 from (0:inf);

    // error amplifier: gain, pole and supply feedthrough
    parameter real a_ea = 86;
    parameter real tau_ea = 150e-9 from [0:inf);
    parameter real h_ea = 0;
    parameter real tau_h = 0;

    // driver: gain from ea to the pass VSG, with its pole
    parameter real a_drv = 1;
    parameter real tau_drv = 0 from [0:inf);

    // pass array in place, with its driver and the well
    parameter real gm = 0.1;
    parameter real c_gd = 0;
    parameter real g_leak = 0.017;
    parameter real c_leak = 0;
    parameter real gmbs = 0.026;
    parameter real c_bulk = 0;
    parameter real gds = 0.016;
    parameter real c_drain = 0;

    // bulk path, gain and pole of each code
    parameter real k0 = 0.475;
    parameter real k1 = 0.623;
    parameter real k2 = 0.785;
    parameter real k3 = 0.999;
    parameter real tau_k0 = 0 from [0:inf);
    parameter real tau_k1 = 0 from [0:inf);
    parameter real tau_k2 = 0 from [0:inf);
    parameter real tau_k3 = 0 from [0:inf);

    real half, k, tau_k, offset, i_op;

    analog begin
        // trim pins are static logic at vin levels
        half = V(vin, vss) / 2;
        if (V(bulk_off, vss) > half) begin
            k = 0;
            tau_k = 0;
            offset = 0;
        end else begin
            offset = well_offset;
            if (V(trim1, vss) > half) begin
                if (V(trim0, vss) > half) begin
                    k = k3;
                    tau_k = tau_k3;
                end else begin
                    k = k2;
                    tau_k = tau_k2;
                end
            end else begin
                if (V(trim0, vss) > half) begin
                    k = k1;
                    tau_k = tau_k1;
                end else begin
                    k = k0;
                    tau_k = tau_k0;
                end
            end
        end
        i_op = i_load + vout_op / r_div;

        // divider
        I(vout, vss) <+ V(vout, vss) / r_div;
        I(fb, vss) <+ V(fb, vss) - beta * V(vout, vss);

        // error amplifier, one pole
        I(ea, vss) <+ V(ea, vss) - ea_op - a_ea * V(vref, fb)
                      - h_ea * (V(vin, vss) - vin_op) - tau_h * ddt(V(vin, vss));
        I(ea, vss) <+ tau_ea * ddt(V(ea, vss));

        // driver, one pole
        I(drive, vss) <+ V(drive, vss) - a_drv * (V(ea, vss) - ea_op);
        I(drive, vss) <+ tau_drv * ddt(V(drive, vss));

        // bulk path, one pole, well driven into the drawn array
        I(ripple, vss) <+ V(ripple, vss) - k * (V(vin, vss) - vin_op);
        I(ripple, vss) <+ tau_k * ddt(V(ripple, vss));
        I(bulk, vss) <+ V(bulk, vss) - (V(vin, vss) - offset + V(ripple, vss));

        // pass array
        // g_leak is the supply-to-current conductance with the well at vin, which
        // gmbs times the well's own ripple cancels at k = g_leak / gmbs.
        I(vin, vout) <+ i_op + gm * V(drive, vss) - c_gd * ddt(V(drive, vss))
                        + g_leak * (V(vin, vss) - vin_op) + c_leak * ddt(V(vin, vss))
                        + gmbs * (V(vin, bulk) - well_offset) + c_bulk * ddt(V(vin, bulk))
                        - gds * (V(vout, vss) - vout_op) - c_drain * ddt(V(vout, vss));
    end
endmodule
