library (nokit) {
    cell ("nokit__nor2_1") {
        area : 3.75;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
        }
    }
    cell ("nokit__nor2_2") {
        area : 3.75;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B) | (A&B)";
        }
    }
    cell ("nokit__nor3_1") {
        area : 5.0;
        pin ("A") {
            direction : "input";
        }
        pin ("B") {
            direction : "input";
        }
        pin ("C") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B&!C)";
        }
    }
    cell ("nokit__conb_1") {
        area : 3.75;
        pin ("HI") {
            direction : "output";
            function : "1";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
        }
    }
}
