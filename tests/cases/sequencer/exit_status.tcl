puts "failures = 0"
exit 3
