.temp 27
