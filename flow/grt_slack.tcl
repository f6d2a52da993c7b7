# Worst setup slack after the global route's repair, on its own line for the flow bench
puts [format "global route setup slack %.1f ps" [worst_slack -max]]
