library ("{{ library_name }}") {
{% if extrapolation %}
  comment : "{{ extrapolation }}" ;
{% endif %}
  technology (cmos) ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  pulling_resistance_unit : "1kohm" ;

  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;

  nom_process : {{ process }} ;
  nom_voltage : {{ vdd }} ;
  nom_temperature : {{ temp }} ;
  operating_conditions ("{{ corner }}") {
    process : {{ process }} ;
    voltage : {{ vdd }} ;
    temperature : {{ temp }} ;
  }
  default_operating_conditions : "{{ corner }}" ;

{% for name, voltage in voltages %}
  voltage_map ({{ name }}, {{ voltage }}) ;
{% endfor %}

{% for attribute in user_attributes %}
  define ({{ attribute }}, cell, string) ;
{% endfor %}
