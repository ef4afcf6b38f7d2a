  cell ({{ cell.name }}) {
    area : {{ cell.area }};
    cell_leakage_power : {{ cell.leakage }};
{% for state in cell.leakage_states %}
    leakage_power () {
      when : "{{ state.when }}";
      value : {{ state.value }};
{% if cell.power_pin %}
      related_pg_pin : {{ cell.power_pin }};
{% endif %}
    }
{% endfor %}
{% for pg in cell.pg_pins %}
    pg_pin ({{ pg.name }}) {
      pg_type : {{ pg.type }};
      voltage_name : {{ pg.name }};
{% if pg.physical %}
      physical_connection : device_layer;
{% endif %}
    }
{% endfor %}
{% for pin in cell.inputs %}
    pin ({{ pin.name }}) {
      direction : input;
      capacitance : {{ pin.capacitance }};
      rise_capacitance : {{ pin.rise_capacitance }};
      fall_capacitance : {{ pin.fall_capacitance }};
      related_power_pin : {{ cell.power_pin }};
      related_ground_pin : {{ cell.ground_pin }};
    }
{% endfor %}
{% for pin in cell.outputs %}
    pin ({{ pin.name }}) {
      direction : output;
      function : "{{ pin.function }}";
      max_capacitance : {{ pin.max_capacitance }};
      related_power_pin : {{ cell.power_pin }};
      related_ground_pin : {{ cell.ground_pin }};
{% for arc in pin.timing %}
      timing () {
        related_pin : "{{ arc.related_pin }}";
        timing_sense : {{ arc.sense }};
        timing_type : combinational;
{% if arc.default_timing %}
        default_timing : true;
{% endif %}
{% if arc.when %}
        when : "{{ arc.when }}";
        sdf_cond : "{{ arc.sdf_cond }}";
{% endif %}
{% for table in arc.tables %}
        {{ table.name }} ({{ table.template }}) {
          index_1 ("{{ table.index_1 }}");
          index_2 ("{{ table.index_2 }}");
          values ( \
{% for row in table.rows %}
            "{{ row }}"{{ ", \\" if not loop.last else " \\" }}
{% endfor %}
          );
        }
{% endfor %}
      }
{% endfor %}
{% for arc in pin.power %}
      internal_power () {
        related_pin : "{{ arc.related_pin }}";
{% if arc.when %}
        when : "{{ arc.when }}";
{% endif %}
{% for table in arc.tables %}
        {{ table.name }} ({{ table.template }}) {
          index_1 ("{{ table.index_1 }}");
          index_2 ("{{ table.index_2 }}");
          values ( \
{% for row in table.rows %}
            "{{ row }}"{{ ", \\" if not loop.last else " \\" }}
{% endfor %}
          );
        }
{% endfor %}
      }
{% endfor %}
    }
{% endfor %}
  }
