from frotx import pulse_bench

pulse_bench.report(pulse_bench.run())
