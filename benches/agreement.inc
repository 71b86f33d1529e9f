* glorz agreement testbench: calibration held in reset

* reset held low, so the trim stays at code 0 and the sensor is off
vreset rst_n 0 0
