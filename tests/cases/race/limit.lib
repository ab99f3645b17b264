library ("limit") {
    default_max_transition : 1.5;
    cell ("DFF_SP18_X1") {
        pin ("CLK") {
            direction : input;
            max_transition : 0.9;
        }
    }
}
