library ("nocell") {
    time_unit : "1ns";
}
