// ------------------------------------------------------------------
// komid.va    KOMID current-steering DAC, static behavioural model
// ------------------------------------------------------------------

`include "disciplines.vams"

module komid(VDD, VSS, IREF, RANGE, D0, D1, D2, D3, D4, D5, IOUT);

inout VDD, VSS, IREF, RANGE, D0, D1, D2, D3, D4, D5, IOUT;
electrical VDD, VSS, IREF, RANGE, D0, D1, D2, D3, D4, D5, IOUT;

// ------------------------------------------------------------------
// Parameters
// ------------------------------------------------------------------

// unit current over the IREF pin current (A/A)
parameter real unit_iref_low  = 0.1     from (0:inf);
parameter real unit_iref_high = 0.4     from (0:inf);

// output resistance at code 63 (Ohm) from operating points at 0 V and
// 1.5 V, and the output voltage (V) at which the unit current was taken
parameter real rout_low       = 3.8e9   from (0:inf);
parameter real rout_high      = 780e6   from (0:inf);
parameter real vout_unit      = 1.0;

// IREF pin as a voltage (V) below VDD behind an input resistance (Ohm)
parameter real vpin_low       = 0.7     from (0:inf);
parameter real vpin_high      = 0.8     from (0:inf);
parameter real rpin_low       = 60e3    from (0:inf);
parameter real rpin_high      = 70e3    from (0:inf);

// unit error of each bit (1), as the mean error of its slices
parameter real error0_low     = 0.0     from (-1:inf);
parameter real error1_low     = 0.0     from (-1:inf);
parameter real error2_low     = 0.0     from (-1:inf);
parameter real error3_low     = 0.0     from (-1:inf);
parameter real error4_low     = 0.0     from (-1:inf);
parameter real error5_low     = 0.0     from (-1:inf);
parameter real error0_high    = 0.0     from (-1:inf);
parameter real error1_high    = 0.0     from (-1:inf);
parameter real error2_high    = 0.0     from (-1:inf);
parameter real error3_high    = 0.0     from (-1:inf);
parameter real error4_high    = 0.0     from (-1:inf);
parameter real error5_high    = 0.0     from (-1:inf);

// width of the input threshold at VDD / 2 (V)
parameter real vsmooth        = 0.05    from (0:inf);

// ------------------------------------------------------------------
// Model
// ------------------------------------------------------------------

// Code and range pins go through a tanh about VDD / 2. Event
// functions (cross, transition) compile in OpenVAF but run wrong.
analog function real level;
    input pin, supply, width;
    real pin, supply, width;
    level = 0.5 * (1.0 + tanh((pin - 0.5 * supply) / width));
endfunction

real supply, range, iref, vpin, rpin, unit, gout;
real bit0, bit1, bit2, bit3, bit4, bit5;
real on, dumped, units_on;

analog begin
    supply = V(VDD, VSS);
    range  = level(V(RANGE, VSS), supply, vsmooth);
    bit0   = level(V(D0, VSS), supply, vsmooth);
    bit1   = level(V(D1, VSS), supply, vsmooth);
    bit2   = level(V(D2, VSS), supply, vsmooth);
    bit3   = level(V(D3, VSS), supply, vsmooth);
    bit4   = level(V(D4, VSS), supply, vsmooth);
    bit5   = level(V(D5, VSS), supply, vsmooth);

    // IREF pin
    vpin = vpin_low + range * (vpin_high - vpin_low);
    rpin = rpin_low + range * (rpin_high - rpin_low);
    iref = (V(VDD, IREF) - vpin) / rpin;
    I(VDD, IREF) <+ iref;

    // unit current of the selected range, following the pin current
    unit = iref * (unit_iref_low + range * (unit_iref_high - unit_iref_low));

    // bits on at IOUT, the rest dumped into VSS
    on = bit0 * (1.0 + error0_low + range * (error0_high - error0_low))
       + 2.0 * bit1 * (1.0 + error1_low + range * (error1_high - error1_low))
       + 4.0 * bit2 * (1.0 + error2_low + range * (error2_high - error2_low))
       + 8.0 * bit3 * (1.0 + error3_low + range * (error3_high - error3_low))
       + 16.0 * bit4 * (1.0 + error4_low + range * (error4_high - error4_low))
       + 32.0 * bit5 * (1.0 + error5_low + range * (error5_high - error5_low));
    dumped = (1.0 - bit0) * (1.0 + error0_low + range * (error0_high - error0_low))
       + 2.0 * (1.0 - bit1) * (1.0 + error1_low + range * (error1_high - error1_low))
       + 4.0 * (1.0 - bit2) * (1.0 + error2_low + range * (error2_high - error2_low))
       + 8.0 * (1.0 - bit3) * (1.0 + error3_low + range * (error3_high - error3_low))
       + 16.0 * (1.0 - bit4) * (1.0 + error4_low + range * (error4_high - error4_low))
       + 32.0 * (1.0 - bit5) * (1.0 + error5_low + range * (error5_high - error5_low));

    // output conductance of the units that are on
    units_on = bit0 + 2.0 * bit1 + 4.0 * bit2 + 8.0 * bit3 + 16.0 * bit4 + 32.0 * bit5;
    gout = (1.0 / rout_low + range * (1.0 / rout_high - 1.0 / rout_low)) * units_on / 63.0;

    I(VDD, IOUT) <+ unit * on - gout * (V(IOUT, VSS) - vout_unit);
    I(VDD, VSS)  <+ unit * dumped;
end

endmodule
