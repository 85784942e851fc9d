/* three cells of a made-up library { with a brace in a comment line } */
library ("made_up") {
    leakage_power_unit : "1nW";
    nom_voltage : 2.0000000000;
    cell ("cell_a") {
        area : 10.0;
        cell_leakage_power : 10.000000000;
        leakage_power () {
            value : 99.000000000;
            when : "A";
        }
        pin ("A") {
            direction : "input";
        }
    }
    cell ("cell_b") {
        leakage_power () {
            value : 77.000000000;
        }
        cell_leakage_power : 30.000000000;
    }
    cell ("cell_c") {
        cell_leakage_power : 1000.0000000;
    }
}
