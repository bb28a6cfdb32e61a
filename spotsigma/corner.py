"""The model of this corner from block runs, and its ramp trim."""


def model_params(folder, header, netlist, temperature_c=None):
    from model.extract import extract
    from spotsigma import trim

    params = extract(folder, header, netlist, temperature_c=temperature_c)
    return trim.ModelParams(params.p, params.g, params.t, params.a, params.b)


def ramp_trim(params, folder):
    from spotsigma import trim

    return trim.trim(trim.run_pair(params, folder))
