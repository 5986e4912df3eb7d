library ("kit_no_unit") {
    cell ("cell_a") {
        leakage_power () {
            value : 2.0000000000;
            when : "A";
        }
        leakage_power () {
            value : 4.0000000000;
            when : "!A";
            related_pg_pin : "VPWR";
        }
        cell_leakage_power : 3.0000000000;
    }
}
