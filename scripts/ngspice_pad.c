#include <errno.h>
#include <stddef.h>
#include <stdint.h>

/* Loaded into ngspice with LD_PRELOAD to contain an overrun in ngspice 45. Under maxord=1 the
   code-model allocator grows state vectors 0 to 2 only, while the first time point of a
   transient copies the whole state vector into vector 3 as well, so the copy runs past the end
   of that block by every double the XSPICE models allocated (four for the controller's
   three-input adc_bridge). Every calloc here returns 256 zeroed bytes more than asked for, so
   the copy lands in the block's own slack instead of the allocator's chunk headers. The same
   allocator then grows vectors 0 to 2 by realloc into that zeroed slack, so the bridges' new
   states start at zero instead of at whatever the heap held, which moves a trim run by a few
   time points. */

#define SLACK 256

extern void *__libc_calloc(size_t count, size_t size);

void *calloc(size_t count, size_t size)
{
    if (size != 0 && count > (SIZE_MAX - SLACK) / size) {
        errno = ENOMEM;
        return NULL;
    }
    return __libc_calloc(1, count * size + SLACK);
}
