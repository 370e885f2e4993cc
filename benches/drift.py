from kolgmc import spice
from kolgmc.measure import f3db, fit_lowpass2, print_figures, read_ac


def response_figures(freq, h):
    fo = f3db(freq, h)
    _, q, _, _ = fit_lowpass2(freq, h, fo / 10, fo * 2)
    return {"fo_mhz": fo / 1e6, "q": q}


# SEARCH AT THE REFERENCE POINT

def search():
    """The best code, as the model bench finds it, with the codes either side for the step."""
    best, fo = spice.search_best()
    missing = [code for code in (best - 1, best + 1) if code in spice.CODES and code not in fo]
    if missing:
        fo |= {code: f3db(*response) for code, response in spice.code_responses("neighbours", missing).items()}
    figures = {"best_code": best} | response_figures(*read_ac(spice.folder() / f"ac_{best}.txt"))
    if best - 1 in fo:
        figures["step_below_pct"] = 100 * (fo[best] / fo[best - 1] - 1)
    if best + 1 in fo:
        figures["step_above_pct"] = 100 * (fo[best + 1] / fo[best] - 1)
    return figures


# ONE AC RUN AT THE FIXED CODE

def measure():
    code = spice.fixed_code()
    if code is None:
        print_figures(search())
        return
    freq, h = spice.code_responses("fixed", [code])[code]
    print_figures({"code": code} | response_figures(freq, h))


spice.main(measure)
