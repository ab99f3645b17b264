/* stand-in Liberty of SWITCH and INV_X1: four INV_X1 inputs make 10 fF, pin
   A of SWITCH is its 2 fF capacitor, its rise_power is nil and its
   fall_power is the 20 fF node's C V^2 */
library ("switch__tt_025C_1v80") {
    nom_voltage : 1.8;
    nom_temperature : 25;
    default_operating_conditions : "tt_025C_1v80";
    cell ("INV_X1") {
        pin ("A") {
            direction : input;
            capacitance : 0.0025000;
        }
    }
    cell ("SWITCH") {
        pin ("A") {
            direction : input;
            capacitance : 0.0020000;
            rise_capacitance : 0.0020000;
            fall_capacitance : 0.0020000;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            max_capacitance : 0.1000000;
            internal_power () {
                related_pin : "A";
                rise_power ("energy_2x2") {
                    index_1("0.0531329, 1.5000000");
                    index_2("0.0050000, 0.0200000");
                    values("0.0000000, 0.0000000", \
                        "0.0000000, 0.0000000");
                }
                fall_power ("energy_2x2") {
                    index_1("0.0531329, 1.5000000");
                    index_2("0.0050000, 0.0200000");
                    values("0.0648000, 0.0648000", \
                        "0.0648000, 0.0648000");
                }
            }
        }
    }
}
