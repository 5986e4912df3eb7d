library ("kit_cover") {
    leakage_power_unit : "1pW";
    cell ("cell_iso") {
        leakage_power () {
            value : 1.0000000000;
            when : "!A&SLEEP";
        }
        leakage_power () {
            value : 2.0000000000;
            when : "A";
        }
        leakage_power () {
            value : 3.0000000000;
            when : "A&!SLEEP";
        }
        cell_leakage_power : 2.0000000000;
    }
}
