case "runner: a needed case that fails" { error "a planted failure" }
case "runner: a case that needs the failing one" -needs {{runner: a needed case that fails}} { puts "ran" }
case "runner: a case that needs no such case" -needs {{runner: no such case}} {}
case "runner: a case that needs the next one" -needs {{runner: a case that needs the previous one}} {}
case "runner: a case that needs the previous one" -needs {{runner: a case that needs the next one}} {}
