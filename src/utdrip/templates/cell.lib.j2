  cell ("{{ name }}") {
    area : {{ area }} ;
{% if always_on %}
    always_on : true ;
{% endif %}
{% if is_isolation_cell %}
    is_isolation_cell : true ;
{% endif %}
{% if level_shifter %}
    is_level_shifter : true ;
    level_shifter_type : {{ level_shifter.type }} ;
{% endif %}
    cell_leakage_power : {{ mean }} ;
{% if least %}
    leakage_state_least : "{{ least }}" ;
    leakage_state_greatest : "{{ greatest }}" ;
{% endif %}

{% for pg in pg_pins %}
    pg_pin ("{{ pg.name }}") {
      pg_type : {{ pg.type }} ;
      voltage_name : "{{ pg.name }}" ;
{% if pg.bias %}
      related_bias_pin : "{{ pg.bias }}" ;
{% endif %}
    }
{% endfor %}

{% if latch %}
    latch ("{{ latch.state }}", "{{ latch.state }}_N") {
      enable : "{{ latch.enable }}" ;
      data_in : "{{ latch.data_in }}" ;
    }

{% endif %}
{% for group in leakage %}
    leakage_power () {
{% if group.when != "1" %}
      when : "{{ group.when }}" ;
{% endif %}
      related_pg_pin : "{{ group.pin }}" ;
      value : {{ group.value }} ;
    }
{% endfor %}

{% for pin in pins %}
    pin ("{{ pin.name }}") {
      direction : {{ pin.direction }} ;
{% if pin.always_on %}
      always_on : true ;
{% endif %}
      related_power_pin : "{{ pin.power }}" ;
      related_ground_pin : "{{ pin.ground }}" ;
{% if pin.capacitance %}
      capacitance : {{ pin.capacitance.mean }} ;
      rise_capacitance : {{ pin.capacitance.rise }} ;
      fall_capacitance : {{ pin.capacitance.fall }} ;
{% endif %}
{% if pin.isolation_enable %}
      isolation_cell_enable_pin : true ;
{% endif %}
{% if pin.isolation_data %}
      isolation_cell_data_pin : true ;
{% endif %}
{% if pin.level_shifter_data %}
      level_shifter_data_pin : true ;
      input_signal_level : "{{ pin.power }}" ;
{% endif %}
{% if pin.function %}
      function : "{{ pin.function }}" ;
{% endif %}
{% if pin.power_down %}
      power_down_function : "{{ pin.power_down }}" ;
{% endif %}
    }
{% endfor %}
  }
