# Runner test case: a failing case that is not listed
puts "PASS one"
puts "FAIL two: deliberately failing"
puts "1 passed, 1 failed"
exit 1
