[[line]]
name = "function, decision and modes benches"
iterations = 3000
runs = [{bench = "function"}, {bench = "decision"}, {bench = "modes"}]

[[line]]
name = "function"
part_of = "function, decision and modes benches"
iterations = 1200
runs = [{bench = "function"}]

[[line]]
name = "modes"
part_of = "function, decision and modes benches"
iterations = 1000
runs = [{bench = "modes"}]

[[line]]
name = "decision"
part_of = "function, decision and modes benches"
iterations = 800
runs = [{bench = "decision"}]

[[line]]
name = "faults"
iterations = 1000
runs = [{fault = "ctl_swap", bench = "modes"},
        {fault = "quarter_width", bench = "offset_m7", corners = ["tt"]}]

[[line]]
name = "ctl swap, modes bench"
part_of = "faults"
iterations = 600
runs = [{fault = "ctl_swap", bench = "modes"}]

[[line]]
name = "noise"
iterations = 5000
runs = [{bench = "noise"}]

[plan]
ci_minutes = 60
build_minutes = 8
cores = 2
side_by_side_factor = 1.2

[iteration_alone]
ms = 9.3
commit = "4435ecb"
command = "make cost"

[iteration_side_by_side]
measured = false

[ci_all_cores]
measured = false

[ci_two_cores]
minutes = 41.5
commit = "abc1234"
command = "taskset -c 0,1 .ci/run"
