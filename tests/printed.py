def printed_figures(capsys, main, arguments):
    code = main([str(argument) for argument in arguments])
    printed = capsys.readouterr().out
    assert code == 0, printed
    return [(name, float(value)) for name, value in (line.split(" = ") for line in printed.splitlines())]
