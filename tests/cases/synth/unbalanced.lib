library ("unbalanced") {
    time_unit : "1ns";
    cell ("first_cell") {
        area : 1.0;
        pin ("A") {
            direction : "input";
    }
    cell ("second_cell") {
        area : 1.0;
    }
}
