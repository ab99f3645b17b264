library ("nolimit") {
    cell ("OTHER") {
        pin ("CLK") {
            direction : input;
        }
    }
}
