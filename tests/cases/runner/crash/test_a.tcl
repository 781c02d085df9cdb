# Runner test case: a script that stops with an error before its count line
puts "PASS one"
error "deliberate crash"
