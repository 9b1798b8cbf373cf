* sro_core_quad extraction cut short
