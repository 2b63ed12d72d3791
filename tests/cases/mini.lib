/* A two-cell Liberty written for the tests of benches/pd_leakage.py (made-up values). */
library (mini) {
    leakage_power_unit : "1nW";
    nom_voltage : 2.0000;
    cell ("cell_a") {
        leakage_power () {
            value : 10.0;
            when : "A";
        }
        leakage_power () {
            value : 40.0;
            when : "!A";
        }
        cell_leakage_power : 25.0;
    }
    cell ("cell_b") {
        cell_leakage_power : 10.0;
        leakage_power () {
            value : 4.0;
            when : "A";
        }
    }
}
