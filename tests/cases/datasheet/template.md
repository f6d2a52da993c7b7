# Sheet
From the {{run}}: lock in {{fig loop_model tt lock_time_us .1f}} µs, spur {{rec tests/cases/datasheet/wireload_pump.txt ref_spur_dbc .1f}} dBc.

{{table power}}
