case "runner: a case with an unknown option" -item {runner.one} {}
