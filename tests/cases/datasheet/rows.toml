# rows of our own, to try the datasheet's table generator
[[bench]]
name = "psr"
deck = "benches/psr.sp"

[[bench]]
name = "sink"
deck = "benches/sink.sp"

[[bench]]
name = "pass"
deck = "benches/pass.sp"

[[bench]]
name = "undrawn"
deck = "tests/cases/datasheet/undrawn.sp"

[[bench]]
name = "decoder"
command = "make -s decoder-bench"
no_corners = "logic only"

[[spec]]
name = "psr_200k"
figure = "psr.psr_200k_db"
max = -40
unit = "dB"
about = "PSR at 200 kHz"

[[spec]]
name = "improvement"
figure = "psr.improvement_200k_db"
min = 10
unit = "dB"
about = "PSR improvement"

[[spec]]
name = "sink_window"
figure = "sink.code7_ma"
min = 7.4
max = 10.1
about = "Sink at code 7"

[[spec]]
name = "pass_k"
figure = "pass.k_opt"
min = 0.43
about = "Pass k"

[[spec]]
name = "decoder_bench"
figure = "decoder.failures"
max = 0
about = "Decoder failures"

[[spec]]
name = "undrawn_row"
figure = "undrawn.current_ua"
max = 5
about = "Undrawn block"
