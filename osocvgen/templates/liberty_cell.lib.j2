{% for template in templates %}
  lu_table_template ("{{ template.name }}") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{{ template.index_1 | nums7 }}");
    index_2 ("{{ template.index_2 | nums7 }}");
  }
{% endfor %}
  cell ("{{ cell }}") {
    area : {{ area | num7 }};
{% for name, pg in pg_pins.items() %}
    pg_pin ("{{ name }}") {
      pg_type : {{ pg.pg_type }};
      voltage_name : "{{ pg.voltage_name }}";
    }
{% endfor %}
{% for pin in inputs %}
    pin ("{{ pin.name }}") {
      direction : input;
      related_power_pin : "{{ power_pin }}";
      related_ground_pin : "{{ ground_pin }}";
      capacitance : {{ pin.capacitance | num }};
      rise_capacitance : {{ pin.rise | num }};
      fall_capacitance : {{ pin.fall | num }};
    }
{% endfor %}
{% for pin in outputs %}
    pin ("{{ pin.name }}") {
      direction : output;
      related_power_pin : "{{ power_pin }}";
      related_ground_pin : "{{ ground_pin }}";
      function : "{{ pin.function }}";
{% for group in pin.groups %}
      timing () {
        related_pin : "{{ group.pin }}";
        timing_sense : {{ group.sense }};
        timing_type : combinational;
{% if group.when %}
        when : "{{ group.when }}";
        sdf_cond : "{{ group.sdf_cond }}";
{% endif %}
{% for table in tables %}
        {{ table }} ("{{ pin.template }}") {
          values ( \
{% for row in group.tables[table] %}
            "{{ row | nums }}"{{ ", \\" if not loop.last else " \\" }}
{% endfor %}
          );
        }
{% endfor %}
      }
{% endfor %}
    }
{% endfor %}
  }
