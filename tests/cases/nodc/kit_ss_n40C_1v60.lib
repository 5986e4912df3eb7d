library ("made_up_kit") {
  leakage_power_unit : "1nW" ;
  cell ("utdrip_moscap") {
    area : 3.7536 ;
    cell_leakage_power : 0.00324 ;
    pg_pin ("KAPWR") {
      pg_type : "backup_power" ;
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power" ;
    }
  }
}
