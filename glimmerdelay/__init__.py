# BLAS THREADS
# Every process that imports the package computes on one thread, as an ngspice run does, because each worker
# of a pool would otherwise start a BLAS pool of every core. The variables act on a library loaded after them
# and pass to child processes. A library already loaded (numpy imported before the package) is set by its own
# call instead, which leaves its idle threads in place, and a process forked from it starts none.
def _one_thread():
    import ctypes
    import os

    for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ[name] = "1"

    # Libraries loaded before the package
    calls = ("openblas_set_num_threads", "openblas_set_num_threads64_", "scipy_openblas_set_num_threads",
             "scipy_openblas_set_num_threads64_", "MKL_Set_Num_Threads", "omp_set_num_threads")
    try:
        with open("/proc/self/maps") as handle:
            paths = sorted({line.split()[-1] for line in handle if "/" in line})
    except OSError:
        return
    for path in paths:
        name = os.path.basename(path).lower()
        if not any(part in name for part in ("openblas", "mkl_rt", "gomp", "iomp", "libomp")):
            continue
        try:
            library = ctypes.CDLL(path)
        except OSError:
            continue
        for call in calls:
            if hasattr(library, call):
                getattr(library, call)(1)


_one_thread()
