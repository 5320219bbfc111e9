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
{% if pin.three_state %}
      three_state : "{{ pin.three_state }}";
      capacitance : {{ pin.capacitance | num }};
      rise_capacitance : {{ pin.rise | num }};
      fall_capacitance : {{ pin.fall | num }};
{% endif %}
{% for group in pin.groups %}
      timing () {
        related_pin : "{{ group.pin }}";
        timing_sense : {{ group.sense }};
        timing_type : {{ group.type }};
{% if group.when %}
        when : "{{ group.when }}";
        sdf_cond : "{{ group.sdf_cond }}";
{% endif %}
{% for table, entry in group.tables.items() %}
        {{ table }} ("{{ entry.template }}") {
          values ( \
{# value rows sit near the margin, which keeps an 18-group cell such as fa_1 clear of 50 KB #}
{% for row in entry["values"] %}
  "{{ row | nums }}"{{ ", \\" if not loop.last else " \\" }}
{% endfor %}
          );
        }
{% endfor %}
{% if group.type == "three_state_disable" %}
{% for table in ("rise_transition", "fall_transition") %}
        {{ table }} ("scalar") {
          values ("0");
        }
{% endfor %}
{% endif %}
      }
{% endfor %}
    }
{% endfor %}
  }
