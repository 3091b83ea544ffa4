/* Made-up two-cell library in Liberty form, for the integration bench's pin reader */
library (nokit_cells) {
    time_unit : "1ns";
    capacitive_load_unit (1.0, "pf");
    cell ("nokit_buf") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.0021000000;
            direction : "input";
            fall_capacitance : 0.0019000000;
            max_transition : 1.5000000000;
            rise_capacitance : 0.0023000000;
            internal_power () {
                capacitance : 9.9;
                rise_power ("scalar") {
                    values ("0.01");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
        }
    }
    cell ("nokit_buf_big") {
        pin ("A") {
            capacitance : 0.0084000000;
            direction : "input";
        }
    }
    cell ("nokit_tie") {
        pin ("Y") {
            direction : "output";
        }
    }
}
