/* Made-up library cut off inside a pin group */
library (nokit_cells) {
    cell ("nokit_buf") {
        pin ("A") {
            capacitance : 0.0021000000;
            direction : "input";
