library ("kit_cut") {
    leakage_power_unit : "1nW";
    /* a comment with a brace { that is never closed */
    cell ("cell_first") {
        cell_footprint : "iso";
        leakage_power () {
            value : 1.5;
            when : "!A";
        }
        pin ("A") {
            direction : "input";
            function : "A {not a group}";
        }
        cell_leakage_power : 1.5;
    }
    cell ("cell_second") {
        leakage_power () {
            value : 2.5;
            when : "A&SLEEP";
            related_pg_pin : "VPWR";
        }
        leakage_power () {
            value : 3.5;
            when : "!A";
        }
        cell_leakage_power : 3.0;
    }
    cell ("cell_third") {
        /* } a closing brace in a comment */
        leakage_power () {
            value : 4.5;
        }
        cell_leakage_power : 4.5;
    }
}
